# wurtap

wurtap is a digital master-slave DLL for the read path of a Wide I/O 2 DRAM PHY at 600 to 800 MT/s, on SKY130 at 1.8 V. A master line of four equal delay segments locks to one period of the 300 to 400 MHz strobe clock, and a fifth segment, the slave, runs on the same code and delays each read strobe by a quarter period (625 ps at 400 MHz, 833.3 ps at 300 MHz). A sense-amplifier phase detector and SystemVerilog logic, clocked at a quarter of the strobe clock, close the loop.

```
 ck_t/ck_c ──► receiver ──┬──► segment 1 ─► segment 2 ─► segment 3 ─► segment 4 ──► fb ─► input stage ─┐
                          │     (line enable)                                                          detector ──► early
                          ├──► input stage (reference) ────────────────────────────────────────────────┘      │
                          └──► divider ÷4 ──► clk (75 to 100 MHz)                                               ▼
                                          logic: start-up sequencer, coarse search, bang-bang filter, lock and
                                          loss-of-lock, characterization sweep, code decoder
                                          │ code bus: sel_a, sel_b, blend (master), slave_sel_a, slave_sel_b, slave_blend
 dqs_t/dqs_c ─► receiver ──► segment 5 (slave, enable = read_enable) ──► input stage ─► output buffer ──► dqs_delayed
```

Each segment is an input NAND2 with enable, two NAND mirror lines A and B of nine stages, line B two inverters (one coarse step u) behind line A, a 16-slice phase interpolator and a one-inverter output stage. The return NAND of each line's stage 0 drives its 16 slices directly, so the fixed path holds five gates. Every gate pairs a plain pfet at 0.15 um with lvt nfets, so rising and falling delay drift alike from ss to ff. The code n = 16c + f runs from 0 to 255. The segment inverts, so the master carries a rising and a falling edge through two segments each and locks to the mean of the two delays. Both detector inputs pass a copy of the segment input stage, so the loop sets four segments, input to output, to one period.

The detector fires on the falling edge of the strobe clock, because both of its inputs pass an inverting input stage, so the loop compares the falling edge of fb with the falling clock edge. The logic searches the coarse code upward from n = 0, steps back one coarse code and tracks by one fine code every four logic clocks. The lock flag rises after two reversals within four updates. Six updates one way clear it and set lost, and tracking goes on from the code it has. During a search the slave holds its last tracked code.

## Results

Figures come from one CI run, `.ci/run` on a clean clone of commit faeb93a with an empty HOME (see CI below). The circuits are those of the runs of commits cb8706f and 02e570f before it; the line, detector and model figures are the same, and the loop figures moved by up to 4.3 ps because the closed-loop deck now integrates at the truncation error tolerance of the measuring decks (Design failures, "CI over its hour"). The last column names the bench and says whether the figure comes from the z-domain model or from a schematic simulation in ngspice 45 (the xschem leaf cells and the SPICE levels above them). Corners are tt (1.8 V, 25 C), ss (1.71 V, 105 C, high R and C) and ff (1.89 V, -40 C, low R and C). The detector window is the last step of the skew search, an upper bound, since no undecided sample was found.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Minimum segment delay (ps) | 315.8 | 417.5 | 246.8 |  | line bench, schematic |
| Maximum segment delay (ps) | 1283 | 1714 | 990.5 |  | line bench, schematic |
| Mean coarse step (ps) | 60.66 | 81.33 | 46.66 |  | line bench, schematic |
| Coarse steps spare below 625 ps | 5.096 | 2.551 | 8.104 | at least 1 | line bench, schematic |
| Coarse steps spare above 833.3 ps | 7.408 | 10.83 | 3.37 | at least 1 | line bench, schematic |
| Fine codes whose step does not lengthen the delay | 0 | 0 | 0 | 0 | line bench, schematic |
| Largest fine step (ps) | 4.355 | 6.008 | 3.664 |  | line bench, schematic |
| Largest rise-fall difference (ps) | 3.152 | 5.483 | 2.966 | at most 16 (stretch) | line bench, schematic |
| Detector offset, lock edge (ps) | -0.5893 | -1.144 | -0.3826 | -2 to 2 (stretch) | detector bench, schematic |
| Detector window, lock edge (ps) | 0.0594 | 0.06122 | 0.02841 | at most 1 (stretch) | detector bench, schematic |
| Detector offset, T/2 crossing (ps) | -32.22 | -32.76 | -32.39 |  | detector bench, schematic |
| early less clk (ps) | -122.1 | -167 | -99.7 |  | detector bench, schematic |
| Lock time from reset, 300 MHz (us) | 1.26 | 1.527 | 1.473 | at most 4 | model bench, model |
| Dither at the slave, peak to peak, 300 MHz (ps) | 4.222 | 9.579 | 3.451 | at most 25 at ss | model bench, model |
| Model quarter-cycle error, worse edge, 300 MHz (ps) | -6.902 | -12.4 | -5.922 |  | model bench, model |
| Lock, 300 MHz | 1 | 1 | 1 | 1 | loop bench, model and schematic |
| Quarter-cycle error, worse edge, 300 MHz (ps) | -6.787 | -12.84 | -6.307 | -25 to 25 | loop bench, schematic |
| Quarter-cycle error, rising edge, 300 MHz (ps) | -6.787 | -12.84 | -6.307 |  | loop bench, schematic |
| Quarter-cycle error, falling edge, 300 MHz (ps) | -4.304 | -10.61 | -3.423 |  | loop bench, schematic |
| Model against transistors, 300 MHz (% of initial error) | 0.7868 | 6.276 | 2.639 | at most 20 | loop bench, model and schematic |
| Master delay less one period, 300 MHz (ps) | -15.79 | -31.62 | -17.59 |  | loop bench, schematic |
| Supply power of the analog blocks, 300 MHz (mW) | 3.421 | 2.52 | 4.505 | at most 8 at 400 MHz, tt | loop bench, schematic |
| Lock, 400 MHz | 1 | 1 | 1 | 1 | loop bench, model and schematic |
| Quarter-cycle error, worse edge, 400 MHz (ps) | -6.454 | -14.8 | -7.761 | -25 to 25 | loop bench, schematic |
| Quarter-cycle error, rising edge, 400 MHz (ps) | -6.454 | -14.8 | -7.761 |  | loop bench, schematic |
| Quarter-cycle error, falling edge, 400 MHz (ps) | -3.703 | -7.329 | -1.579 |  | loop bench, schematic |
| Model against transistors, 400 MHz (% of initial error) | 9.556 | 0.1251 | 9.234 | at most 20 | loop bench, model and schematic |
| Master delay less one period, 400 MHz (ps) | -11.82 | -32.69 | -13.76 |  | loop bench, schematic |
| Supply power of the analog blocks, 400 MHz (mW) | 3.607 | 2.854 | 4.715 | at most 8 at 400 MHz, tt | loop bench, schematic |

"Lock" is 1 when the model raised and held the lock flag and the transistors' first three updates moved toward lock and reversed at a pair no more than one code from the model's. At every point the transistors reversed at the model's own pair. The quarter-cycle error is the mean of the slave delay at the transistors' dither pair, less T/4. It misses the stretch goal of 12 ps at ss, at both frequencies (-12.84 ps at 300 MHz, -14.8 ps at 400 MHz). The master delay is short by 13 to 33 ps because segment 4's one-inverter output stage drives fb's input stage more weakly than the receiver drives the reference's, so the loop aligns the two detector inputs with fb early at the segment outputs. The model carries that difference in segment 4's offset. The model bench takes the detector's offset and window from its own skew search, which stops at 1 ps, so its window is an upper bound of about 0.5 ps. At ss, 300 MHz that lets the model's dither reach a third code at times, which doubles the dither figure against a search to 0.1 ps (4.98 ps in the CI run of commit eadfe02, with the earlier receiver).

![Step tables at tt, ss and ff](doc/step_table.png)

![Lock transient at tt](doc/lock_transient_tt.png)

![Detector skew search at tt](doc/detector_sweep_tt.png)

The plots are generated by `doc/plots.py` from the run folders of the line, model, loop and detector benches in the CI run named above.

## Corner crossings

Before the corners counted as closed, the model, line and detector benches ran once, outside CI (`make crossings`), at the crossings that the specification's ranges allow: slow and cold (ss, 1.71 V, -40 C, high R and C), fast and hot at low supply (ff, 1.71 V, 105 C, low R and C), and passives against transistors (ss devices with low R and C at 1.71 V and 105 C, ff devices with high R and C at 1.89 V and -40 C). The strobe pads run at vddq = 1.045 V where the supply is 1.71 V. Together the three benches hold every block. All figures come from schematic runs of commit cb8706f's circuits, the model figures from the model bench.

| Figure | slow, cold | fast, hot, low supply | ss, low R and C | ff, high R and C | Limit |
|---|---|---|---|---|---|
| Coarse steps spare below 625 ps | 2.928 | 5.644 | 2.551 | 8.104 | at least 1 |
| Coarse steps spare above 833.3 ps | 10.26 | 6.647 | 10.83 | 3.37 | at least 1 |
| Fine codes whose step does not lengthen the delay | 0 | 0 | 0 | 0 | 0 |
| Largest rise-fall difference (ps) | 12.23 | 7.825 | 5.483 | 2.966 | at most 16 (stretch) |
| Detector offset, lock edge (ps) | -0.484 | -0.6288 | -1.144 | -0.3826 | -2 to 2 (stretch) |
| Detector window, lock edge (ps) | 0.0686 | 0.06092 | 0.06122 | 0.02841 | at most 1 (stretch) |
| Lock time from reset, 300 MHz (us) | 1.207 | 1.1 | 1.527 | 1.473 | at most 4 |
| Dither at the slave, 300 MHz (ps) | 5.197 | 3.934 | 9.579 | 3.451 | at most 25 at ss |
| Dither at the slave, 400 MHz (ps) | 5.104 | 3.944 | 5.345 | 2.909 | at most 25 at ss |
| Model quarter-cycle error, worse edge, 300 MHz (ps) | -18.05 | -6.127 | -12.4 | -5.922 | |
| Model quarter-cycle error, worse edge, 400 MHz (ps) | -18.72 | -7.893 | -14.78 | -7.596 | |

The blocks hold no resistor or capacitor of the kit (the estimated wire loads are plain capacitors), so the two crossings of passives against transistors give the ss and ff figures. At slow and cold the first runs found the strobe receivers' duty cycle at 40 to 42 %, and the detector bench's first skew scan missed the flip. Both were mended, as Design failures tells under "Receiver duty cycle at slow and cold" and "Detector search at slow and cold". The model's quarter-cycle error at slow and cold, -18.7 ps, is the closest to the 25 ps limit, and the loop was not run on transistors there.

## The drawn interpolator

The 16-slice phase interpolator is drawn by a Magic script, `layout/interpolator.tcl`, which `make layout` runs to write the cell into `build/layout/`. Each device row is one diffusion strip across the sixteen slices, and every other slice is mirrored, so neighbours share their rail contacts and every slice sees the same wires. The summing node out runs as a bus between the a and b buses, so both inputs couple to it alike. Every row ends in a shorted dummy. The cell is 38.36 by 14.31 um.

![The drawn interpolator](doc/interpolator_layout.png)

`signoff run signoff/interpolator.toml --only drc,lvs,pex` passes DRC (Magic's full rules and the kit's KLayout deck, without antenna and density rules), LVS (160 devices, 21 ports) and the extraction, with capacitance only. The LVS reference is the schematic without its three wire estimates. The extracted wiring is much heavier than those estimates: 17.5 fF on a, 17.4 fF on b and 23.2 fF on out, against 3 fF each, about 5 fF of each being coupling between the input buses and out. Every figure above still comes from the schematic with the estimates, since the segments do not use the drawn cell yet (`signoff/pending`).

The configuration's bench `fine` drives the extracted interpolator as the segment does: a source with 50 ps edges and the line bench's pre-drivers, the input stage, and stage 0 of both mirror lines in turnaround, line B behind its offset, so a and b are one coarse step apart. The output stage and the next segment's input stage load it. The bench steps the blend bus from 0 to 16 slices on b and measures both input edges at each state. `signoff run signoff/interpolator.toml` on commit 67cd36f (a checkout with `make netlist layout`, not a clean clone) ended in SIGNOFF PASS, and `make test` runs the same configuration ahead of the IP's:

| Figure (extracted layout) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest fine-step error, worse edge (steps) | 0.176 | 0.155 | 0.223 | at most 0.5 |
| Mean fine step (ps) | 3.71 | 4.84 | 2.97 | |
| Span from a to b (ps) | 59.4 | 77.4 | 47.5 | |
| Smallest fine step (ps) | 3.06 | 4.03 | 2.33 | |
| CPU (min) | 0.50 | 0.51 | 0.46 | |

The steps bow, longest in the middle of the blend range and shortest at its ends, and the rising input edge is the worse one at every corner.

A planted layout fault, `tests/faults/slice_off_summing_node.patch`, leaves slice 7's output off the summing bus in a copy of the script, and LVS must fail on it.

The plot is made by `doc/layout_plot.py` from the GDS.

## How the loop is judged

A closed loop on transistors costs 17 to 26 CPU seconds a reference cycle (CI run named above, ss at 400 MHz to ff at 300 MHz), so every loop point takes the specification's two-run form, whose transistor run took 86 reference cycles at every point of that run. The loop bench first measures the blocks in loop context at its corner: the step table of one segment driven and loaded as in the loop (every coarse code and the fine codes around the lock point), the delay of all five segments in the analog top level at the lock code, the detector's offset and window from a skew sweep, and fb's duty cycle. The z-domain model (`model/`) takes these, runs the RTL in cocotb and is the settling run: from reset it shows the pair of codes the loop dithers on, and from three codes below that pair it shows the lock flag.

The transistor run then starts from the same preset, three codes below the model's pair, with every analog block on transistors and the logic co-simulated through d_cosim. The preset is written on the falling edge after the first rising logic clock edge from reset release, with the reset synchroniser released and the line enabled, and the first update follows on the fifth rising edge, so the run holds five updates. It stops one logic clock after its own first reversal, and at the latest one update after the model's reversal, so that a pair one code above the model's can still show. `locked` is 1 when the model raised and held the lock flag, the transistors' first three updates all moved toward lock, and the transistors reversed at a pair no more than one code from the model's. The quarter-cycle error is the mean of the slave delay at the two codes of the transistors' own pair, each code weighted equally, for rising and falling strobe edges, and the worse edge is reported. `model_error_pct` is the largest difference over the first three updates between the model's slave delay and the transistors', either edge, in percent of the transistors' initial error (the mean of both edges at the start code, less T/4).

## The model

Per logic clock the model reads the code bus from the RTL, counting the decoder's intermediate state (c, 16) as 16c + 16, and sums the master delay of the compared edge from the step table and each segment's offset:

tau(n) = d_f(n) + o1f + d_r(n) + o2r + d_f(n) + o3f + d_r(n) + o4r

where d_r and d_f are the segment delay for a rising and a falling input, linear between measured codes. Segment 4's offset also holds the difference between the input stages in front of the detector. The detector reads `early` with a probability that ramps across its window at its offset, at the lock edge (tau near T) and at the other crossing (tau near T(1 - D), D the share of the period for which fb reads early). The slave delay is d(n) plus the slave's own offset on each edge. The logic is always the RTL.

The logic bench (`tests/cocotb/`) closes the RTL's loops around the same model with each corner's parameters. Those are files under `tests/cases/`, written by the model bench (`make model-cases`, which runs it at each corner with both lock points and copies its `params.json`).

The logic bench holds 28 cases against the model and the 22 cases of the Icarus bench, which drives the logic with a delay line of its own. `logic.failed_cases` counts both. The model cases are lock at 300 and 400 MHz with each corner's parameters, the T/2 crossing at a coarse code with ±2 % duty error at both ends of the range (R1), a RANGE above the lock code (R2), a line too short to reach T, which must end in a range error with no lock flag, leaving override or characterization near 2T (S1), characterization of the master and of the slave against the model's lock code and transition width, loss of lock by drift and by a nine-code supply step with the slave held during the search (L3), freeze (L4), and the lock flag cleared on entering override or characterization (L8). The planted logic fault `tests/faults/lock_survives_override.patch` must make it fail.

The model bench has a planted circuit fault of its own, `tests/faults/line_cut_at_stage3.patch`, which ties the select of stage 3 of both mirror lines high. Every code still gives clean edges, but the line ends at coarse code 7, below a quarter of the 300 MHz period at tt and ff, so the model never raises the lock flag and the row lock_time must fail. A line that misses the period is measured at the end of its range, where the logic's search ends, so the model bench reports the missing lock rather than stopping.

## Commands

| Command | What it does |
|---|---|
| `make model-tt` | the model bench at tt: blocks measured on transistors, then lock from reset in the model, printing lock time, the model's quarter-cycle error and the dither (7.0 CPU minutes in the CI run named above, up to four simulations at a time, so well within 15 minutes on eight cores) |
| `make test` | the project's tests, then `signoff run`, whole, on `signoff/interpolator.toml` (the drawn interpolator) and on `signoff/wurtap.toml` (the IP) |

Longer runs are make targets run by hand and recorded here: `make loop-tt` (the loop bench at tt, both frequencies), `make crossings` (the model, line and detector benches at the crossings of the specification's ranges, above), `make model-cases` (the logic bench's parameter files), `make reference-load` (the loop bench at tt, 400 MHz on a copy with 20 fF added to the detector's reference input), `make layout` (the drawn interpolator and its LVS reference) and `make characterize` (the logic's characterization sweep on the transistor loop, eight codes around lock).

## Simulation time

Every bench prints `cpu_min`, the CPU minutes of its simulations and model runs, and the loop and model benches also print the CPU of each part of their measurement. The figures below come from the CI run named above, in which the benches shared the machine's eight cores with each other, so they are higher than on a quiet machine: the transistor run at ff, 300 MHz took 32.2 CPU minutes alone on the machine and 36.9 in CI.

| Bench run | tt | ss | ff |
|---|---|---|---|
| line | 16.2 | 15.7 | 16.1 |
| detector | 2.502 | 2.402 | 2.741 |
| model, 300 MHz | 6.97 | 6.5 | 7.72 |
| model, 400 MHz | not run in CI | 6.39 | not run in CI |
| loop, 300 MHz | 40.6 | 39.2 | 45.4 |
| of which the transistor run, 300 MHz | 33 | 31.8 | 36.9 |
| loop, 400 MHz | 32.1 | 30.9 | 34.3 |
| of which the transistor run, 400 MHz | 24.9 | 23.9 | 26.6 |

The measuring part of a loop or model bench run takes 6.4 to 8.4 CPU minutes: about 1.5 for the coarse table (two decks side by side), 1.5 for the fine codes, 2 for the five-segment deck and 2 for the detector search. The model replaces a transistor run of the same span at about 1,900 to 3,400 times less CPU (`model_speedup`, loop bench). Every closed-loop deck holds the logic's XSPICE bridges, for which ngspice lowers the truncation error tolerance trtol from 7 to 1 unless told otherwise; the deck sets it back to 7, the tolerance of every other deck, which saves a third of its CPU (Design failures, "CI over its hour"). The transistor run at ff, 300 MHz is the longest. Its lock code, 200, turns both lines at stage 6, against stage 4 at tt and stages 2 and 3 at ss, so more gates switch in each cycle.

## CI

`.ci/run` installs make and the Python packages of `requirements.txt`, builds the netlists from the schematics and runs `make test`, then prints `signoff/pending`. `make test` draws the interpolator and signs it off alone before the IP, which takes about a minute. The test target runs one sign-off job for each core and one more, and no more than one for each 2.5 GB of memory, which a transistor run of the loop holds. signoff starts the three line benches ahead of the sixth loop point, so on eight cores the ninth job lets all six loop points start at once.

The CI run behind the figures above (a clean clone of commit faeb93a with an empty HOME, on eight cores) took 54 minutes, within the 60 aimed at, and ended in SIGNOFF OPEN with every row of the specification that is built met and both planted faults caught. The specification's rows took 49.5 minutes, the longest of them the loop bench at ff, 300 MHz (45.4 CPU minutes), and the two planted faults 3.8 minutes after them, since signoff checks the faults last. A later CI run, of commit 720b73d, which also signs off the drawn interpolator (about one minute), took 60 minutes, on a machine that ran the transistor characterization sweep, one more simulation, beside it for the whole run. That leaves little margin, so the CI time needs watching as the drawn interpolator goes into the segments. Its rows took 53.9 minutes and its planted faults 4.7, every figure of the IP equal to the run above, and it ended in SIGNOFF PASS for the interpolator and SIGNOFF OPEN for the IP. The runs before commit faeb93a took 81 and 85 minutes (commits cb8706f and 02e570f), when the closed-loop decks still integrated at ngspice's lowered tolerance for decks with bridges (Design failures, "CI over its hour"). A machine with two cores needs about four times as long.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog 13, xschem 3.4 with the SKY130 kit under `$PDK_ROOT`, Python 3.11 with pytest, numpy, matplotlib, cocotb 2.1 and the klayout module (for the layout plot), Magic and netgen for the drawn interpolator, and `signoff`, the sign-off command installed on the machine. `signoff`'s last line is its verdict, and only SIGNOFF PASS is signed off. Until every row is met the run ends in SIGNOFF OPEN, with each open item listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: receiver, mirror_stage, interpolator, detector, divider, output_buffer |
| `spice/` | SPICE levels above them: segment, master line, top |
| `layout/` | the Magic script of the drawn interpolator |
| `rtl/` | loop logic in SystemVerilog |
| `benches/` | line, detector, model and loop benches, and the d_cosim wrappers of the logic |
| `measure/` | measurement code used by the benches |
| `model/` | the z-domain loop model and its cocotb harness |
| `tests/` | tests of the measurement code and the model, the Icarus and cocotb logic benches, parameter files in `cases/`, planted faults in `faults/` |
| `signoff/` | the sign-off configurations of the IP and of the drawn interpolator, the specification's locked limits and the pending list |
| `doc/` | design review, design failures, and the plots with their generators `plots.py` and `layout_plot.py` |
