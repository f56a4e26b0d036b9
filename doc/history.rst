Design history
==============

These are the figures of the circuits and runs that came before the present design, grouped by
topic. Each figure names the run that made it. Why each change was made is told in Design
failures.

The drawn interpolator
----------------------

The extracted wiring of the drawn interpolator is much heavier than the schematic's wire
estimates, and it slowed the fixed path. The selector's two-leg input stage slowed it again,
before the segment was resized for equal rise and fall at five corners. The line bench moved as
follows. The figures are schematic, with the interpolator's extraction from the second column on.
The first column comes from the CI run of faeb93a, the second from line bench runs of commit
ae01494 at tt and ff and of commit 8101d13 at ss (whose only change is the bench's longer
period), the third from the CI run of 3d4ba3d and the last from the CI run of dba4f17.

.. list-table::
   :header-rows: 1

   * - Line bench figure
     - estimates, NAND2 input
     - drawn interpolator
     - drawn interpolator and selector
     - resized segment
   * - Minimum segment delay, tt / ss / ff (ps)
     - 315.8 / 417.5 / 246.8
     - 356.2 / 470.7 / 276.6
     - 392.9 / 519.2 / 299.3
     - 361.2 / 477.3 / 281.0
   * - Coarse steps spare below 625 ps, ss
     - 2.55
     - 1.92
     - 1.31
     - 1.95
   * - Coarse steps spare above 833.3 ps, ff
     - 3.37
     - 3.96
     - 4.46
     - 3.48
   * - Largest fine step, tt / ss / ff (ps)
     - 4.36 / 6.01 / 3.66
     - 6.10 / 7.90 / 4.81
     - 6.17 / 7.90 / 4.86
     - 7.28 / 9.13 / 5.66
   * - Largest rise-fall difference, tt / ss / ff (ps)
     - 3.15 / 5.48 / 2.97
     - 9.28 / 11.95 / 8.21
     - 8.75 / 12.15 / 4.27
     - 8.65 / 9.08 / 13.18

With the selector the spare range below 625 ps at ss had fallen to 1.31 coarse steps. The resized
segment's shorter fixed path brought it back to 1.95, and the spare range above 833.3 ps at ff,
3.48 steps, was then the thinner of the two. The rise-fall difference rose with the heavier
summing node. The output stage, resized with the selector, brought ff back to 4.3 ps with tt and
ss at 8.7 and 12.2 ps, but slow and cold sat at 42.4 ps until the resized segment, which holds
13.2 ps at every corner and crossing.

With the drawn interpolator the loop's rows improved rather than moved against their limits. The
worst quarter-cycle error went from -14.8 ps to -5.14 ps (ss, 400 MHz) and the model agreement
from 9.6 % to 2.4 % at worst, the power at tt, 400 MHz rose from 3.6 to 4.0 mW, and the lock time
at 300 MHz went from 1.26 to 1.53 us to 1.10 to 1.37 us. The first line bench run with the drawn
interpolator stopped at ss because the longest delay outgrew the bench's period (Design failures,
"Line bench period too short with the drawn interpolator").

The resized segment for rise and fall
-------------------------------------

The widths of the input stage, the three NANDs and the output stage were fitted together at five
corners. The turnaround NAND then switched its input on its bottom nfet, as the return NAND
switches turn. For the drawn mirror stage its data device moved next to the output and its select
to the rail (see "The drawn line against the schematic line" below).

Before this fit the segment moved by -33.9 ps from ss to slow and cold, and its largest
difference at slow and cold was 42.4 ps. After it the segment moves by -6.6 ps (``make gate-skew``
on commit 7c0c8ff, schematic with the extracted interpolator). The fit also shortened the fixed path. The
minimum segment delay at ss fell from 519 to 477 ps (line bench, CI runs of 3d4ba3d and dba4f17).

Against the circuits before the resized segment (CI run of commit 3d4ba3d) the quarter-cycle
errors moved from between -5.1 and +2.4 ps to between -1.7 and +8.3 ps (CI run of dba4f17,
schematic). The larger output stage drives segments 2 to 4 harder than the receiver drives the
slave, so the slave runs a few picoseconds long against the master's mean.

Before the segment was resized, the falling edge carried a systematic -3.4 ps over the match
bench's 30 mismatch samples (CI run of 3d4ba3d, schematic). The planted fault
``tests/faults/slave_select_reversed.patch`` gave -46.8 to -63.0 ps in that run, at the code 116
of those circuits, against -440.3 to -451.2 ps at the lock code 131 in the CI run of dba4f17.

The drawn line against the schematic line
-----------------------------------------

A first drawing of the mirror stage put all five gates in one tier 12.3 um wide, whose wiring
raised u by 27 % over the schematic in its extraction (Design failures, "Mirror stage drawn in one
tier"). The present cell's two tiers halve that width.

Before drawing, the turnaround NAND's data device moved next to its output and the select to the
rail, so no inner node of the stack floats while the strobe is idle. That made the turnaround's
rising edge faster, since it no longer charges the inner node, and the rise-fall swing between
even and odd stage counts grew to 19, 31 and 10 ps (tt, ss, ff) on the schematic. Widening the
rail nfet from 1.02 to 1.43 um brought the drawn stage back under the limit (Design failures,
"Turnaround swap unbalanced the stage pair").

In the CI run of commit 25b392a the offset bench still held seventeen segments side by side, which
needed 7.4 GB a run, and gave 0.021, 0.024 and 0.031 of u at tt, ss and ff on the same drawn offset
(extracted layout) that the one-segment bench of commit fa0f190 judges.

Earlier crossing runs
---------------------

The run of ``make crossings`` on commit c4c977f, with the schematic mirror stage and offset and
the drawn interpolator, met every row. Its line bench gave 2.372, 5.055, 1.952 and 7.762 coarse
steps to spare below 625 ps and 10.64, 7.046, 11.23 and 3.475 above 833.3 ps (slow and cold, fast
and hot at low supply, ss with low R and C, ff with high R and C), and a largest rise-fall
difference of 12.92, 13.18, 9.081 and 13.18 ps. The model's worst quarter-cycle error was
11.85 ps at 300 MHz and 11.28 ps at 400 MHz, both at slow and cold, and its lock time at most
1.58 us.

Against the run of ``make crossings`` on commit 7c0c8ff, before the detector's retiming flop moved
to the other strobe edge and the five-segment deck was shortened, no figure of the run on commit
c4c977f moved by more than 0.02 ps.

The crossing table before those runs was made on circuits without the drawn interpolator and the
two-leg input stages, with the slave edges at slow and cold about -22 and +15 ps from a quarter
period, and the model's worst quarter-cycle error there at -18.7 ps. Earlier crossing runs also
found the strobe receivers' duty cycle at 40 to 42 % at slow and cold, and a detector search that
missed the flip, as Design failures tells under "Receiver duty cycle at slow and cold" and
"Detector search at slow and cold".

At slow and cold, 400 MHz, the review of the circuits before the resized segment had found the
slave's edges 37 ps apart. ``make loop-slow-cold`` on commit 7c0c8ff, with the schematic mirror
stage and offset, locked at the model's pair 37/38 with a quarter-cycle error of -5.957 ps rising
and +11.16 ps falling, the model within 2.246 % of the transistors, a master error of -2.144 ps
and fb's input stage 7.002 ps faster than the reference's, in 18.6 CPU minutes (14.7 in the
transistor run).

The slave's characterization sweep
----------------------------------

The first slave sweep, over the master's codes 58 to 65, had found no transition, because its
first code was already past the flip (Design failures, "Slave characterization sweep below its
range").

Earlier CI runs and their CPU
-----------------------------

Each run below is ``.ci/run`` on a clean clone of the commit named.

.. list-table::
   :header-rows: 1

   * - CI run
     - Cores
     - Wall (min)
     - Rows (min)
     - Faults (min)
     - CPU of rows (min)
     - CPU of faults (min)
   * - d5c6ef4
     - 8
     - 39
     - 29
     - 9
     - about 205
     - 35
   * - 3d4ba3d
     - 8
     - 83
     - 63
     - 18
     - about 450
     - about 45

Most of the CPU figures of the CI run of dba4f17 are a third to a half of those of the CI run of
3d4ba3d, 83 minutes, whose circuits differ from those of dba4f17 only by the resized segment. Most
of that difference lies in the machine, not the circuits. A quiet run of the loop bench at tt,
400 MHz on the circuits of 3d4ba3d took 15.9 CPU minutes (13.0 in the transistor run) against 39.9
(29.8) in that CI run, with the same quarter-cycle errors to the last digit.

Commit 3d4ba3d took 83 minutes (rows 63, faults 18) on a machine whose benches ran two to three
times slower per run, as above. Commit faeb93a took 54 minutes (rows 49.5, faults 3.8) with the
schematic's wire estimates in the segments, before the match and noise benches, and commit 720b73d
took 60 minutes with the drawn interpolator signed off on its own, on a machine that ran one more
simulation beside it. The runs before commit faeb93a took 81 and 85 minutes (commits cb8706f and
02e570f), when the closed-loop decks still integrated at ngspice's lowered tolerance for decks
with bridges (Design failures, "CI over its hour").

Cuts of CPU
-----------

Between the CI runs of d5c6ef4 and dba4f17 the flow bench and the register block's cases were
added, and these cuts were made, each shown on one bench at one corner before it went in:

.. list-table::
   :header-rows: 1

   * - Change
     - Shown on
     - CPU before and after
     - Figures that moved
     - Saved in CI
   * - The five-segment deck stops at 3.25 periods instead of 5 and measures the edges entering
       between 1.5 and 2.5 periods
     - model bench, tt, 300 MHz, commit 5fa1a54
     - deck 1.3 to 0.97 min
     - segment 4's falling offset +0.48 ps; lock time, dither and the model's quarter-cycle error
       unchanged to the printed digit
     - about 3 CPU minutes over the ten loop and model runs

The rest of the CPU was looked at and left as it is, so the CPU of rows and faults stayed near
250 minutes while the flow was added (CI run of dba4f17).

The first drawn line
--------------------

The CI run of c851e1d drew the mirror stage and the line offset, with the first drawn
interpolator, whose summing node ran between its input buses, and the mirror stage's load
inverter. Its figures, against those of the CI run of cbbaee8 with the shielded summing node,
the gate load and the clock-gated logic:

.. list-table::
   :header-rows: 1

   * - Figure
     - c851e1d
     - cbbaee8
   * - Segment DNL over the 256 codes, worse edge, tt / ss / ff (steps)
     - 0.75 / 0.61 / 0.89
     - 0.18 / 0.14 / 0.24
   * - Largest fine step, tt / ss / ff (ps)
     - 6.43 / 7.99 / 5.36
     - 4.20 / 5.64 / 3.45
   * - Largest rise-fall difference, tt / ss / ff (ps)
     - 6.3 / 8.4 / 9.2
     - 7.3 / 10.3 / 9.7
   * - Quarter-cycle error, worst point (ps)
     - +5.68 (ff, 400 MHz)
     - +8.72 (ss, 400 MHz)
   * - Analog blocks, tt, 400 MHz (mW)
     - 5.105
     - 4.898
   * - Logic, tt, 100 MHz (mW)
     - 2.67
     - 1.457
   * - IP (mW)
     - 7.78
     - 6.36
   * - Slave less master mean, worst of 30 samples (ps)
     - +15.75
     - +13.84

The DNL of c851e1d was taken from that run's step tables, since the line bench did not print it
then.
