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
half the skew, in opposite directions. The remaining skew at code 0 is -8 ps at tt, +25 ps at ss
and -24 ps at ff (line bench, codes 0 to 33).

Line B offset made of one NAND
------------------------------
A one-NAND offset gives line B the opposite polarity to line A, so at every blend both interpolator
inputs would move in opposite directions and the summing node would stall near mid-rail.

Fix: the offset is two inverters, about u/2 each, so both lines keep one polarity. With
L = 0.18 um the offset is 75 ps at tt against a mean coarse step of 73 ps.

Minimum delay at the slow corner over budget
--------------------------------------------
The first complete segment has a minimum delay of 558 ps at ss against the 470 ps planned, which
leaves 0.85 coarse steps below 625 ps instead of one. At tt it is 459 ps (2.1 steps spare) and at ff
396 ps. The largest shares at ss are the turnaround and return NANDs (180 ps), the interpolator's
summing node (82 to 134 ps) and the line buffers (96 to 122 ps).

Not fixed yet. The next sizing moves the return NAND of stage 0 off the interpolator's load with a
two-stage line buffer and a one-inverter output stage, which keeps the inversion count.
