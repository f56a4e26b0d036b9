Design failures
===============

Each entry gives what went wrong, why, and what was changed. Figures come from schematic
simulations with ngspice at the corner named.

Odd turnaround stages dead with a one-hot select
------------------------------------------------
With a one-hot select, every stage beyond the turnaround passes the return chain, which starts
from the tied input of the last stage and alternates in level stage by stage. The selected stage
then sees a low return input whenever its index is odd, and its return NAND sits at 1. Line A
stopped toggling as weight moved onto it at coarse code 1.

Fix: the select became a thermometer, high at the turnaround stage and every stage beyond. Those
stages park with their turnaround output low and their return output high, so any stage can turn
the edge back.

Coarse steps alternating with stage parity
------------------------------------------
A step from stage k to k+1 adds the forward NAND of stage k and the return NAND of stage k+1, and
both make the same output transition. With minimum 0.42 um devices the steps alternated between
149 ps and 116 ps at tt. Near the 0.42 um nfet width the model also jumps: widening the nfet to
0.46 um moved the two steps by 30 and 50 ps.

Fix: forward and return NANDs use 0.84 um nfets and 1.3 um pfets at L = 0.2 um. The alternation
dropped to about 3 ps at tt, 10 ps at ss and 2 ps at ff (stage scan, step pairs 148/151,
202/192 and 111/113 ps). Every nfet in the segment is now 0.64 um or wider.

Fine steps rippling in the line bench
-------------------------------------
The first step table showed fine steps swinging between 3 and 12 ps with a period of about eight
codes. The same segment simulated with a 5 ps maximum step gave a smooth table (5.1 to 7.4 ps),
so the ripple was integration error at the 50 ps maximum step. Cubic interpolation of the
crossings did not remove it.

Fix: the line and loop benches integrate with a 10 ps maximum step, where the table agrees with the
5 ps run within 0.2 ps. The cost is run time: the full 256-code ramp takes about 20 minutes of one
core at tt, against the 4 minutes planned.

Rise and fall delay moving apart over temperature
-------------------------------------------------
Gates that paired lvt nfets with plain pfets were balanced at tt but differed by up to 31 ps
between rising and falling edges at ss and 24 ps at ff, with opposite signs. The plain pfet loses
overdrive at -40 C far more than the lvt nfet does. Using plain devices on both sides alone left
46 ps at ff.

Fix: plain-Vt devices on both sides in every gate, each sized for equal edges at tt, and an
inverting segment. The master then alternates edge polarity from segment to segment and locks to
the mean of the rising and falling delay, so the slave's rising and falling edges each carry only
half the skew, in opposite directions. The largest skew over the 256 codes is 16 ps at tt, 43 ps
at ss and 28 ps at ff (line bench in CI), so the balance still needs work at the corners.

Line B offset made of one NAND
------------------------------
A one-NAND offset gives line B the opposite polarity to line A, so at every blend both interpolator
inputs would move in opposite directions and the summing node would stall near mid-rail.

Fix: the offset is two inverters, about u/2 each, so both lines keep one polarity. With
L = 0.18 um the offset is 75 ps at tt against a mean coarse step of 73 ps.

Minimum delay at the slow corner over budget
--------------------------------------------
The first complete segment has a minimum delay of 606 ps at ss (1.71 V, 105 C) against the 470 ps
planned, which leaves 0.18 mean coarse steps of 103 ps below 625 ps instead of one. At tt it is
459 ps (2.1 steps spare) and at ff 365 ps (4.4 steps). The largest shares at ss are the turnaround
and return NANDs, the interpolator's summing node and the line buffers.

Not fixed yet. The next sizing moves the return NAND of stage 0 off the interpolator's load with a
two-stage line buffer and a one-inverter output stage, which keeps the inversion count.

Closed loop on transistors too slow for one run
-----------------------------------------------
The whole loop holds about 2,300 kit MOSFETs. With the logic co-simulated, a 40 ns piece at tt,
300 MHz took 9.7 minutes of CPU with ngspice's default solver and a 10 ps maximum step, and KLU
cut that by a third. A run of the planned 112 reference cycles (463 ns) with KLU reached 217 ns
after 27.2 minutes of CPU before the machine's memory limit stopped it, so the full run would
take about 58 minutes, against 30.

Fix: the loop bench takes the specification's two-run form. A settling run with behavioural
segments, whose delays come from a line bench ramp at the same corner, carries the loop through
the lock flag, and a transistor run of 72 reference cycles gives the first updates, the
quarter-cycle error and the power.

Transistor runs stopped by the memory limit
-------------------------------------------
ngspice holds about 1 MB for each kit MOSFET and, by default, every node at every time point, so a
transistor run of the loop grew past 4 GB. Five of them in parallel with two other runs filled
24 GB, and the kernel stopped one.

Fix: every deck saves only the vectors that it writes, and the test target runs at most six
benches at once, which keeps the runs within 24 GB.

d_cosim ports and output delay
------------------------------
ngspice's Icarus link keeps one 32-bit word per port, and a port wider than 32 bits hung the
simulation. d_cosim also delays every output by 1 ns unless told otherwise.

Fix: the wrappers split their output vector into ports of at most 32 bits, which the deck still
lists as one vector, most significant bit first, and every d_cosim model sets delay=1e-12. The
link also reports a time reversal of about 1 ps whenever ngspice rejects a time step after Icarus
has moved on. Events can then land up to 1 ps late in the logic, which samples on the logic clock
and is not affected.

Scratch corner runs at the typical supply
-----------------------------------------
The first sizing runs at ss and ff took the corner's models and temperature but left the supply at
1.8 V, because the line bench's own default stood in for the corner's. They showed a 558 ps minimum
at ss, where the same segment at 1.71 V has 606 ps.

The ss and ff skews quoted under "Rise and fall delay moving apart over temperature" for the
intermediate sizings come from those runs. The stage scan used the corner's supply.

Fix: corner figures are taken only from runs through signoff, which sets the supply with the
models. The final figures in the entries above come from those runs.

Detector offset under mismatch
------------------------------
The detector compares fb with ref sent through identical buffers, so its systematic offset at the
lock edge is below 0.02 ps at every corner. Ten mismatch samples at tt put the flip between -7.0
and +5.1 ps, about 4 ps standard deviation. At the slave that is a quarter, 3 ps at 3 sigma,
against the 1.5 ps planned for the detector. Most of the spread comes from the input buffers and
data chains: making them four times wider halved it on the same seeds, and a wider latch did not
help.

Not fixed yet. The next round widens the chains and weighs the power it costs.
