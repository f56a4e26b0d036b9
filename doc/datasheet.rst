wurtap datasheet
================

wurtap is a master-slave delay-locked loop for the read path of a Wide I/O 2 DRAM PHY at 600 to
800 MT/s, on SKY130 at 1.8 V. A master line of four equal segments locks to one period of the 300
to 400 MHz strobe clock, and a fifth segment, the slave, runs on the same code and delays each read
strobe by a quarter period (625 ps at 400 MHz, 833.3 ps at 300 MHz). The quarter period is the
delay of the slave segment alone, from its input stage to its output. On its way from the pads to
dqs_delayed the strobe also passes its receiver, the input stage behind the slave and the output
buffer, which the master does not replicate, so dqs_delayed lags the pads by a quarter period plus
an insertion delay of 335 to 567 ps over the corners (see "Insertion delay"). The PHY's DQ path
must add the same insertion delay. There is no trim, so every error given here is untrimmed.

Each segment is an input stage, two NAND mirror lines of nine stages, a 16-slice phase interpolator
and an output stage. The lines give 16 coarse codes and the interpolator 16 fine steps in each, so
the code n = 16c + f runs from 0 to 255. A sense-amplifier phase detector compares the master line's
output with the strobe clock, and the logic, clocked at a quarter of the strobe clock, searches the
coarse code upward from n = 0, steps back one coarse code and then tracks by one fine code every
four logic clocks. A coarse change moves only the line that carries no interpolator weight, so the
delay stays continuous across coarse boundaries and a code change cannot glitch the strobe.

The IP is delivered as the analog macro (xschem leaf cells with SPICE levels above them, and the
five cells of the delay segment drawn in Magic), the logic in synthesisable SystemVerilog with its
APB register block, and C bring-up code.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Core supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 25
     - 105
     - C
   * - Strobe clock ck_t/ck_c and read strobe dqs_t/dqs_c
     - 300
     -
     - 400
     - MHz
   * - Strobe I/O supply vddq (sets the pad swing; the receivers take a common mode of vddq/2)
     - 1.045
     - 1.1
     - 1.155
     - V
   * - Pad source impedance and pad plus microbump capacitance
     -
     - 40, 0.5
     -
     - ohm, pF
   * - Logic clock clk (strobe clock divided by four, made inside the macro)
     - 75
     -
     - 100
     - MHz
   * - Register port clock pclk, asynchronous to clk (the clock monitor's and timeout's
       parameters assume 100 MHz)
     -
     - 100
     -
     - MHz
   * - Load on dqs_delayed (eight capture flops and 300 um of wire)
     -
     - 100
     -
     - fF

The corners used throughout are tt (1.8 V, 25 C), ss (1.71 V, 105 C, high R and C) and ff (1.89 V,
-40 C, low R and C). Outside CI the blocks are also run at slow and cold (ss, 1.71 V, -40 C) and at
fast and hot at low supply (ff, 1.71 V, 105 C).

Pins
----

Analog macro (``spice/wurtap_top.spice``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ck_t, ck_c
     - in
     - Strobe clock pads, differential
   * - dqs_t, dqs_c
     - in
     - Read strobe pads, differential
   * - read_enable
     - in
     - Strobe gate of the slave. Change it only while the strobe is low in the preamble or after
       the postamble
   * - line_enable
     - in
     - Enable of master segment 1, from the logic
   * - sel_a[8:0], sel_b[8:0], blend[15:0]
     - in
     - Master code bus, from the logic
   * - slave_sel_a[8:0], slave_sel_b[8:0], slave_blend[15:0]
     - in
     - Slave code bus, from the logic
   * - detector_select_slave
     - in
     - Puts the slave in segment 4's place during a characterization sweep of the slave
   * - clk
     - out
     - Logic clock, the strobe clock divided by four
   * - early
     - out
     - Detector decision, high while the master delay is short of one period
   * - dqs_delayed
     - out
     - Read strobe delayed by a quarter period plus the insertion delay of the strobe path, to the
       capture flops
   * - vdd, vss
     - supply
     - 1.8 V core supply and ground

Logic (``rtl/wurtap_top.sv``): clk, rst_n (loop domain reset, active low), pclk, presetn, the APB
slave signals psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready and pslverr,
early from the macro, and the macro's line_enable, code buses and detector_select_slave. pready is
always high, and an address outside the map or not word-aligned answers pslverr.

Registers
---------

The register map is ``sw/wurtap_regs.h``, which the RTL's register block matches name for name
(a test compares the two).

.. list-table::
   :header-rows: 1

   * - Offset
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0x00
     - CTRL
     - 0
     - ENABLE
     - RW
     - 0
     - Runs the loop. Each rising edge starts the lock timeout
   * -
     -
     - 1
     - FREEZE
     - RW
     - 0
     - Holds the slave's code and blocks restarts while the master tracks on. LOST rises when the
       master moves more than three codes from the held code
   * -
     -
     - 2
     - RESTART
     - W
     - 0
     - Writing 1 restarts the search once. Reads 0
   * -
     -
     - 3
     - CHARACTERIZE
     - RW
     - 0
     - Opens the loop and runs the sweep set in CHAR_CONFIG
   * -
     -
     - 4
     - CHAR_SLAVE
     - RW
     - 0
     - Sweeps the slave against segment 3 instead of the master. Taken when CHARACTERIZE rises
   * - 0x04
     - RANGE
     - 3:0
     - LOW
     - RW
     - 0
     - Lowest coarse code where the search may stop
   * -
     -
     - 11:8
     - HIGH
     - RW
     - 15
     - Highest coarse code where the search may stop
   * - 0x08
     - OVERRIDE
     - 7:0
     - CODE
     - RW
     - 0
     - Code n for all five segments
   * -
     -
     - 8
     - ENABLE
     - RW
     - 0
     - Applies CODE. The enable crosses to the loop in the same word as its code
   * - 0x0C
     - STATUS
     - 0
     - LOCKED
     - R
     - 0
     - Lock flag. Reads 0 while NO_CLOCK is set
   * -
     -
     - 1
     - LOST
     - R
     - 0
     - Six updates one way since lock
   * -
     -
     - 2
     - RANGE_ERROR
     - R
     - 0
     - No lock point within RANGE
   * -
     -
     - 3
     - NO_CLOCK
     - R/W1C
     - 0
     - No logic clock for 32 pclk cycles while ENABLE is set. Holds until written with 1, and
       sets again at once while the clock is still missing
   * -
     -
     - 4
     - TIMEOUT
     - R/W1C
     - 0
     - No lock within 800 pclk cycles (8 us at 100 MHz) of ENABLE rising. Holds until written
       with 1 and re-arms on the next rising ENABLE
   * -
     -
     - 5
     - BUSY
     - R
     - 0
     - A RANGE, OVERRIDE or CHAR_CONFIG write, or a restart, has not yet reached the loop
   * -
     -
     - 10:8
     - STATE
     - R
     - 0
     - Sequencer state: 0 idle, 1 settle, 2 search, 3 track, 4 range error, 5 override,
       6 characterize
   * - 0x10
     - CODE
     - 7:0
     - CODE
     - R
     - 0
     - Code in use by the master
   * - 0x14
     - CHAR_CONFIG
     - 7:0
     - FIRST
     - RW
     - 0
     - First code of the sweep
   * -
     -
     - 15:8
     - LAST
     - RW
     - 255
     - Last code of the sweep
   * -
     -
     - 23:16
     - SAMPLES
     - RW
     - 15
     - Samples of early at each code (0 is taken as 1)
   * - 0x18
     - CHAR_RESULT
     - 7:0
     - LOCK_CODE
     - R
     - 0
     - First code judged low after one judged high
   * -
     -
     - 15:8
     - WIDTH
     - R
     - 0
     - Width of that transition in codes
   * -
     -
     - 23:16
     - TRANSITIONS
     - R
     - 0
     - Number of high-to-low transitions in the sweep
   * -
     -
     - 31
     - DONE
     - R
     - 0
     - Sweep finished, read in the same snapshot as the results

Write RANGE, OVERRIDE and CHAR_CONFIG first, wait for BUSY low, then write CTRL. Control bits cross
to the loop through two-flop synchronisers (CHARACTERIZE through three, so it never arrives ahead
of CHAR_SLAVE written with it), the three multi-bit words together through one request and
acknowledge handshake, and the restart bit as an acknowledged toggle. RANGE_ERROR, STATE, CODE and
the sweep results return as one handshaked snapshot, so they are never read torn, and LOCKED and
LOST through two-flop synchronisers. Each clock domain has its own reset
synchroniser.

Operation
---------

After both resets are released, software sets RANGE and writes ENABLE. The sequencer enables the
master line, waits 16 logic clocks for the bias to settle and searches the coarse code upward from
n = 0, five logic clocks a step. The detector's first sample after a change is dropped and the
other three give a majority. A sample counts only once the master bus has held its code for a whole
logic clock, since `early` reaches the logic through a flop and the bus takes two clocks to cross a
coarse boundary. The search stops at the first step judged low after one judged high,
which is where the master delay crosses one period, steps back one coarse code and hands over to
fine tracking. Since four times the minimum segment delay is below one period at every corner, the
first such pair can never be at two periods. A pair outside RANGE, or none by the top of the range,
is a range error.

Tracking moves the code by one fine step every four logic clocks on the majority of three samples,
and every five where the step crosses a coarse boundary.
The lock flag rises after two reversals within four updates. Six updates in one direction clear it
and set LOST, and tracking goes on from the current code. Only a code at either end of the range,
or RESTART, starts a new search, and the slave holds its last tracked code while a search runs.
FREEZE holds the slave at its code and blocks restarts, while the master goes on tracking. Reads
then see a fixed delay, and the lock flag stays up as long as the master dithers within three codes
of the held code. An update that would take the master further clears the lock flag and sets LOST.
CODE reads the master's code under freeze, so it can differ from the slave's by up to three codes.
When FREEZE is cleared the slave walks to the master's code and the usual rules apply. Entering
override or characterization clears the lock flag.

The detector samples the level of fb on the strobe clock's falling edge and retimes its decision
on the next falling edge, while the divider runs on the rising edge, so early changes about half a
strobe period from clk on either side (at 400 MHz 1.34 ns before and 1.09 ns after, detector
bench). A clock monitor on pclk watches a heartbeat from the loop domain. When the strobe clock
stops, it sets NO_CLOCK and STATUS reads not locked, and a lock not reached 8 us after ENABLE sets
TIMEOUT.

In characterization mode the logic opens the loop at the code input and sweeps all five segments
from FIRST to LAST, counting early at each code, and reports the first code judged low after one
judged high, the width of that transition and the number of transitions. At each code it drops
the first sample after the swept bus has reached the code and counts SAMPLES more, so every
counted sample comes from an edge launched after the bus has held the code for a whole logic clock.
A step across a coarse boundary therefore takes one clock more than the others. With CHAR_SLAVE set, the
slave takes segment 3's output and stands in segment 4's place in front of the detector while the
master holds its code, so the sweep places the slave against the master without probing any block.

The slave's input stage is the strobe gate. read_enable must change only while the strobe is low,
in the preamble or after the postamble, and the receivers rest low when their pads float, so an
idle strobe gives no edge at dqs_delayed.

Bring-up sequence
-----------------

The C bring-up code (``sw/wurtap_bringup.h`` and ``sw/wurtap_bringup.c``) reaches the registers
only through read and write callbacks that the caller supplies, holds no global state and bounds
every wait by a count of register reads. ``make bringup`` builds it with g++ as
``build/sw/libwurtap_bringup.so``. A typical bring-up after power-on is:

.. code-block:: c

   struct wurtap_port port = { soc_apb_read, soc_apb_write, &soc_bus };
   struct wurtap_sweep sweep = { .first = 0, .last = 0, .samples = 31, .slave = 0 };
   struct wurtap_characterization found;
   uint32_t code, state;

   if (wurtap_reset(&port, 100) != WURTAP_OK) goto fail;
   if (wurtap_set_range(&port, 0, 15, 100) != WURTAP_OK) goto fail;
   if (wurtap_lock(&port, 2000) != WURTAP_OK) goto fail;         /* range error, timeout, no clock */
   wurtap_read_code(&port, &code, &state);

   /* place the lock point and the detector window: sweep 20 codes either side of lock */
   sweep.first = code > 20 ? code - 20 : 0;
   sweep.last = code + 20 < 255 ? code + 20 : 255;
   if (wurtap_characterize(&port, &sweep, 20000, &found) != WURTAP_OK) goto fail;
   if (wurtap_lock(&port, 2000) != WURTAP_OK) goto fail;         /* the sweep leaves the loop searching */

.. list-table::
   :header-rows: 1

   * - Call
     - Register accesses
     - Results
   * - ``wurtap_reset``
     - Clears NO_CLOCK and TIMEOUT, writes CTRL and OVERRIDE to 0, clears TIMEOUT again, and polls
       STATUS until the sequencer is idle with LOCKED, LOST, RANGE_ERROR and BUSY clear. The errors
       are cleared before ENABLE falls, since the clock monitor watches only an enabled loop
     - ok, no_clock, poll_limit, bus
   * - ``wurtap_set_range``
     - Checks low <= high <= 15, writes RANGE, reads it back and waits for BUSY low
     - ok, range_order, argument, readback
   * - ``wurtap_lock``
     - Sets ENABLE and polls STATUS for NO_CLOCK, RANGE_ERROR, TIMEOUT and LOCKED, in that order
     - ok, no_clock, range_error, timeout, poll_limit
   * - ``wurtap_read_code``
     - Reads CODE and STATUS.STATE
     - ok, bus
   * - ``wurtap_characterize``
     - Writes and reads back CHAR_CONFIG, sets CHAR_SLAVE for a slave sweep, waits for BUSY low,
       sets CHARACTERIZE, waits for a DONE left by an earlier sweep to fall, polls DONE, reads
       CHAR_RESULT and closes the sweep, after which the loop searches again from n = 0
     - ok, no_transition, transitions (more than one), no_clock, poll_limit

``wurtap_result_name`` names every result. A sweep with no transition or with more than one is
reported as an error, not as a lock code.

Performance
-----------

Every row of the specification is held by ``signoff run`` in CI, at the corners that the row names.
The table below is generated from one such run. Figures marked (model) come from the z-domain
model with the RTL, figures marked (schematic) or (transistors) from ngspice runs of the xschem
leaf cells and the SPICE levels above them, in which the input stages, mirror stages, line B's
offset, phase interpolator and output stages are their extracted layouts, in all five segments and
wherever else these cells stand, and the receivers, detector, divider and output buffer are
schematic. Rows of later work (updates
while reads go on, drift tracking and byte lanes) are not built yet and read "not measured".
Random jitter is an estimate from ``.noise`` at frozen bias points and
simulated sensitivities, not from a noisy transient. The slave's match to the master is judged over
30 mismatch samples of the kit at tt, and the flow's rows at the flow's own slow and fast Liberty
corners.

.. include:: datasheet_figures.rst

Power
-----

Each block of the analog top level has a supply pin of its own, and the loop bench's transistor
deck gives each its own source, so the bench prints every block's power beside the total. The
figures below are the locked loop at tt, 400 MHz, and the routed logic at 100 MHz, from the CI
run of commit 7275a32 (loop bench on transistors, schematic with every cell of the segments and
every input and output stage from its extraction, and flow bench, routed netlist's switching
activity).

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
   * - Master segments 1 to 4
     - 0.792 each, 3.168
   * - Slave segment
     - 0.793
   * - Clock receiver
     - 0.190
   * - Strobe receiver
     - 0.190
   * - Phase detector
     - 0.189
   * - Detector input stages (reference, fb, fb's second leg)
     - 0.082
   * - Clock divider
     - 0.039
   * - Strobe's dummy input stage and divider
     - 0.076
   * - Input stage behind the slave
     - 0.042
   * - Output buffer into 100 fF
     - 0.194
   * - Enable gates and the master line's dummy legs
     - below 0.001
   * - Analog blocks
     - 4.962
   * - Logic, flops
     - 0.493
   * - Logic, clock tree and clock gates
     - 0.703
   * - Logic, combinational
     - 0.261
   * - Logic (clk domain 0.767, pclk domain 0.429, unclocked 0.261)
     - 1.457 (limit 1.5)
   * - IP
     - 6.419 (limit 8)

A cell of the logic belongs to a clock's domain when that clock reaches one of its inputs through
the clock network, and the combinational cells that no clock reaches are unclocked. The routed
logic holds 2,888 cells in 29,402 um² of cells on a 40,006 um² core (sky130hd), with 0.105 ns of
setup slack at the slow corner and 0.086 ns of hold slack at the fast corner under a 5 % derate,
and no route or antenna violation (the same run). Its clocks stop where nothing changes between
updates, sweeps and register writes. With the tool's default activity it would draw 2.60 mW.

A segment's power by cell comes from ``make segment-power``: one segment at code 73, driven and
loaded as in the line bench, each cell on its own supply source, averaged over eight periods at
400 MHz (run on commit 5627123, schematic with the drawn interpolator, mirror stages and line
offset from their extraction). Each figure includes the charge of the gates that the cell drives.
The parked stages 3 to 8 of each line draw less than 0.02 uW each.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (uW)
     - ss (uW)
     - ff (uW)
   * - Input stage
     - 52.7
     - 50.0
     - 55.5
   * - Line offset
     - 27.1
     - 25.1
     - 29.4
   * - Line A, stages 0, 1, 2
     - 107.7, 58.0, 75.0
     - 98.5, 53.6, 69.3
     - 117.8, 62.9, 81.3
   * - Line B, stages 0, 1, 2
     - 108.7, 58.1, 75.0
     - 99.3, 53.6, 69.3
     - 118.8, 63.0, 81.3
   * - Interpolator
     - 175.4
     - 166.1
     - 186.4
   * - Output stage
     - 47.3
     - 44.2
     - 51.4
   * - Segment
     - 785.3
     - 729.2
     - 847.8

The plan gave a segment 0.6 mW and the design aims at 0.65 mW, which is not reached. Stage 0 of
each line drives the interpolator's 16 slices and sets the minimum delay. At ss the segment's
minimum delay leaves 1.65 coarse steps below 625 ps, and the return NAND at 0.75 of its size left
1.19, the input and output stages at 0.7 of theirs 1.33, so neither was kept (Design failures,
"Load inverter drawing power for nothing").

Mismatch
--------

The slave's delay against the mean of the four master segments at both codes of the model's
300 MHz dither pair is held over 30 mismatch samples of the kit at tt (match bench), and a
1,000-sample behavioural Monte Carlo draws segment offsets from an earlier match run, at the single
code 131 of commit 0d96076 (``make montecarlo``, run on commit 36ead5b, model with the RTL at tt).
Every sample locked and held lock.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - 300 MHz
     - 400 MHz
   * - Quarter-cycle error, worse edge, mean and sigma (ps)
     - +4.24, 4.36
     - +4.01, 4.84
   * - Worst (ps)
     - +17.86
     - +14.35
   * - Samples outside ±25 ps
     - 0 of 1,000
     - 0 of 1,000
   * - Samples outside ±12 ps
     - 22
     - 21
   * - Lock time from reset, mean, sigma and worst (us)
     - 1.094, 0.023, 1.207
     - 0.889, 0.021, 0.945

The draws follow the covariance of the 30 match samples, so a segment's two edges keep their
negative correlation. Mismatch of the detector, its input stages and the divider is not drawn, and
the 400 MHz samples reuse the offsets measured at the 300 MHz lock code.

.. image:: montecarlo.png

Long runs
---------

The loop bench's transistor run, lengthened to seventeen updates (``make loop-long``, commit
1c77fa2, transistors with the extracted interpolator), locked at tt, ss and ff at 300 and 400 MHz:
from three codes below the model's pair the transistors stepped up to it, reversed, dithered on it
for the rest of the run, and the logic's lock flag rose on them and held with no loss of lock.
Those runs lasted 70 logic clocks, before the loop waited for a settled bus, when every update took
four. The run now counts its seventeen updates and stops one clock after the last, since a step
across a coarse boundary takes five clocks (at ss, 400 MHz the pair 31, 32 straddles one).

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Pair held
     - Quarter-cycle error, rising / falling (ps)
     - Model against transistors (%)
   * - tt, 400
     - 73, 74
     - 5.082 / 3.562
     - 0.9541
   * - tt, 300
     - 131, 132
     - 3.337 / 3.234
     - 1.25
   * - ss, 400
     - 31, 32
     - 5.931 / 3.109
     - 1.845
   * - ss, 300
     - 74, 75
     - 1.723 / 8.315
     - 0.7004
   * - ff, 400
     - 123, 124
     - 4.558 / -1.68
     - 2.351
   * - ff, 300
     - 197, 198
     - 7.959 / -0.7401
     - 2.585

Idle strobe
-----------

After a read burst the PHY drops read_enable while the strobe is low, and the pads float. The
pad-release bench (``make pad-release``, transistors, commit 64f7f08, the circuits of the CI run of
74741a2) drives eight strobe periods through 40 ohm, releases the driver and lets the pads float
for 24 periods toward vddq/2 with 3 mV rms of seeded noise on them, at both codes of the loop's
pair. At tt, ss and ff and at slow and cold and fast and hot at low supply, at 400 and 300 MHz, no
edge reached dqs_delayed outside the burst and the strobe receiver made no edge after the
release. Its squelch holds its output low whenever both pads sit below about 0.8 V, so floating
pads at 0 V make no edge at the receiver either (pad-release bench on commit a3a4f9f at tt and at
both crossings, whose receiver is the present one). read_enable should still be raised only while
the strobe is driven.

The first edge of a burst after a long idle reaches dqs_delayed within +1.6 to +4.7 ps of the
later edges of its kind at tt, ss and ff and at fast and hot at low supply, at both frequencies and
both codes of the pair, and within +5.4 ps at slow and cold (pin bench from the operating point,
the CI run of commit 74741a2 and ``make pin`` on commit 10f58ea). The pad-release bench, whose
burst opens read_enable one period ahead with the master running, gives the first rising edge +1.50 to +5.25 ps late and the first falling edge within +0.16 ps, within 0.14 ps of the pin bench. The first rising edge carries it;
the first falling edge is within 0.07 ps. Most of it lies in the slave's lines and interpolator.
Each first edge is counted in the pin's rise-fall split and in the read timing budget below.

Insertion delay
---------------

The loop sets the slave segment's own delay to a quarter period. The receiver in front of it and
the input stage and output buffer behind it add an insertion delay that no loop corrects, so the
capture flops see the strobe a quarter period plus that delay after the pads. The PHY's DQ path
must match it, edge for edge. The pin bench drives the strobe pads through 40 ohm and 0.5 pF with
75 ps edges, holds all five segments at each code of the model's dither pair in turn and measures
four strobe periods from the operating point. The insertion delay is the delay from the pad
crossing to dqs_delayed less the slave segment's own delay, taken as the mean of each kind of edge
from the second on. Both edges of dqs_delayed capture data, so the whole path's rise-fall split,
from the pads to dqs_delayed, is held within 20 ps over every edge, the first of a burst included
(pin_split), and the first edge of each kind within 5 ps of the later ones (first_edge; see Idle
strobe). The figures below are at 400 MHz and the lower code of the pair: tt, ss and ff from the
CI run of commit 74741a2, the crossings from ``make pin``'s crossing step on commit 10f58ea, the
same circuits (schematic, with every cell of the segments and every input and output stage from
its extraction).

.. list-table::
   :header-rows: 1

   * - Corner
     - Insertion, rising dqs_t (ps)
     - Insertion, falling dqs_t (ps)
     - Mean (ps)
     - Insertion, rise less fall (ps)
     - Pads to dqs_delayed, rise less fall, steady edges (ps)
   * - tt
     - 432.1
     - 436.4
     - 434.2
     - -4.4
     - -2.9
   * - ss
     - 555.6
     - 559.7
     - 557.6
     - -4.0
     - -1.5
   * - ff
     - 332.3
     - 337.0
     - 334.7
     - -4.7
     - +3.1
   * - ss, 1.71 V, -40 C
     - 579.4
     - 559.5
     - 569.5
     - +19.9
     - +2.7
   * - ff, 1.71 V, 105 C
     - 400.1
     - 415.5
     - 407.8
     - -15.4
     - -7.3

At 300 MHz each insertion delay lies within 2.2 ps of these, and the steady split within 3.1 ps.
At slow and cold the insertion splits by +19.9 ps, and the slave's own rise-fall difference cancels
most of it. The output buffer's nfets are sized for that corner (Design failures, "Strobe split at
slow and cold"). With the first edge of a burst counted, the whole path's split lies within
9.3 ps at every corner and crossing.

A DQ receiver cannot simply be a copy of the strobe receiver. Driven single-ended against
vddq/2, as a DQ pad would drive it, the same path at the two crossings is 99 to 634 ps slower on
rising and 210 to 286 ps slower on falling edges than the differential strobe path (the same
``make pin`` run), though it now follows the pads there. A DQ receiver matched to the strobe
receiver is planned as a block of its own.

Read timing budget
------------------

The capture flops see dqs_delayed a quarter period after the strobe plus the insertion delay,
which the PHY's DQ path matches (Insertion delay). What the DLL leaves beyond that is the slave's
error against the quarter period, and the table adds its parts up at each corner and crossing and
both frequencies. Every part is taken at its worst in size, so the sum is a worst case, not a
statistical one.

- Quarter-cycle error: the mean of the slave's delay over the loop's dither pair less T/4, worse
  edge. At tt, ss and ff from the closed loop on transistors (loop bench, CI run of commit
  74741a2), at slow and cold, 400 MHz from the same bench on transistors (``make loop-slow-cold``
  on commit 74741a2), and at the other crossing points from the model with the RTL (model bench,
  ``make crossings`` on commit 74741a2), since the transistor loop does not run there.
- Dither: half the slave's delay step between the two codes of the pair, worse edge, since the
  quarter-cycle error is the pair's mean (pin bench, both codes, transistors).
- First edge: the first edge of a burst less the later edges of its kind, pads to dqs_delayed,
  larger in size (pin bench; the corners from the CI run, the crossings from ``make pin`` on
  commit 10f58ea).
- Mismatch: the larger of two figures, both at tt and applied at every point, since no mismatch
  run exists at the other corners. The match bench (CI run, 30 samples of the kit's mismatch
  parameters at both codes of the 300 MHz pair) gives the largest departure of a sample's slave
  error against the master segments, at either code and edge, from the mean of the samples at that
  code and edge: 9.39 ps. It covers every device
  of the five segments, but the loop does not run in it, so the master's own mismatch moves no
  code. The behavioural Monte Carlo (``make montecarlo`` on commit 36ead5b, older circuits, 1,000
  samples each frequency) gives its worst quarter-cycle error less its mean, 13.62 ps at 300 MHz
  and 10.34 ps at 400 MHz. It closes the loop over segment offsets drawn from an earlier match
  run, but draws no mismatch of the detector, its input stages or the divider.
- Random jitter: 7.03 times the rms estimate of the slave path, the peak of a Gaussian at a bit
  error ratio of 10^-12. The estimate is the noise bench's at ss (CI run, 0.3001 ps at 300 MHz and
  0.268 ps at 400 MHz, with flicker), used at every point, since at tt the estimate is rough and
  at ff not usable (its charge kicks depart from linear by 14 to 23 % at tt and 81 to 381 % at
  ff), and at the crossings it has not been run. It is an
  estimate.

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Quarter-cycle error (ps)
     - Dither, half the pair's step (ps)
     - First edge (ps)
     - Mismatch (ps)
     - Random jitter, 7.03 sigma (ps, estimate)
     - Worst-case sum (ps)
   * - tt, 400
     - +4.78 (transistors)
     - 2.01
     - +3.55
     - 10.34
     - 1.88
     - 22.6
   * - tt, 300
     - +7.24 (transistors)
     - 1.76
     - +3.85
     - 13.62
     - 2.11
     - 28.6
   * - ss, 400
     - +8.76 (transistors)
     - 2.65
     - +3.21
     - 10.34
     - 1.88
     - 26.9
   * - ss, 300
     - +8.41 (transistors)
     - 2.62
     - +4.64
     - 13.62
     - 2.11
     - 31.4
   * - ff, 400
     - +7.77 (transistors)
     - 1.49
     - +2.42
     - 10.34
     - 1.88
     - 23.9
   * - ff, 300
     - +6.13 (transistors)
     - 1.55
     - +2.97
     - 13.62
     - 2.11
     - 26.4
   * - slow, cold, 400
     - +18.21 (transistors)
     - 2.19
     - +3.80
     - 10.34
     - 1.88
     - 36.4
   * - slow, cold, 300
     - +16.03 (model)
     - 2.44
     - +5.37
     - 13.62
     - 2.11
     - 39.6
   * - fast, hot, low supply, 400
     - +9.77 (model)
     - 1.80
     - +1.64
     - 10.34
     - 1.88
     - 25.4
   * - fast, hot, low supply, 300
     - +7.89 (model)
     - 1.82
     - +1.79
     - 13.62
     - 2.11
     - 27.2

The sum runs from 22.6 ps at tt, 400 MHz to 39.6 ps at slow and cold, 300 MHz, where the model's quarter-cycle error of +16.0 ps and the first edge of +5.4 ps take the most; at tt, ss and ff it stays within 31.4 ps. The mismatch figure is the Monte Carlo's at both frequencies, the larger of the two. No row of the specification holds the sum: the quarter-cycle row
holds the steady error alone within ±25 ps, first_edge the first edge within ±5 ps, and
slave_match the mismatch within ±25 ps.

The loop follows the supply only at its update rate, so supply noise faster than an update moves
the slave's delay untracked. ``make supply`` holds one segment at the lower code of the pair,
driven and loaded as in the line bench, moves only the segment's own supply 45 mV either side of
the corner's while its driver, bus and load stay, and takes the slope of its delay, input to
output, from the two sides (transistors, commit 10f58ea, 0.40 to 0.70 CPU minutes a point). The
receiver, the stage behind the slave and the output buffer are not in it, so it gives the slave
segment's part alone:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Code
     - Rising dqs_t (ps/mV)
     - Falling dqs_t (ps/mV)
     - CPU (min)
   * - tt, 400
     - 69
     - -0.437
     - -0.536
     - 0.48
   * - tt, 300
     - 126
     - -0.618
     - -0.714
     - 0.62
   * - ss, 400
     - 26
     - -0.413
     - -0.573
     - 0.43
   * - ss, 300
     - 68
     - -0.634
     - -0.789
     - 0.67
   * - ff, 400
     - 121
     - -0.397
     - -0.457
     - 0.55
   * - ff, 300
     - 194
     - -0.554
     - -0.621
     - 0.70
   * - slow, cold, 400
     - 33
     - -0.601
     - -0.845
     - 0.55
   * - slow, cold, 300
     - 77
     - -0.892
     - -1.046
     - 0.54
   * - fast, hot, low supply, 400
     - 79
     - -0.398
     - -0.459
     - 0.40
   * - fast, hot, low supply, 300
     - 137
     - -0.550
     - -0.631
     - 0.46

The delay shortens as the supply rises at every point. At the worst, slow and cold at 300 MHz on
the falling edge, 10 mV of supply noise within an update moves the slave by about 10.5 ps, so the budget above
holds only with the slave's supply held within a few millivolts over an update interval, or with
that noise added to it.

Plots
-----

.. image:: step_table.png

Step tables of one segment in loop context at tt, ss and ff (line bench).

.. image:: lock_transient_tt.png

Lock from reset at tt (model with the RTL).

.. image:: jitter_by_source.png

Random jitter of the slave path by block at ss (noise bench, estimate).

.. image:: interpolator_layout.png

The drawn phase interpolator, 38.36 by 14.31 um.

.. image:: input_stage_layout.png

The drawn input stage, 13.05 by 14.18 um.

.. image:: output_stage_layout.png

The drawn output stage, 1.80 by 12.36 um.

.. image:: flow_layout.png

The routed logic.
