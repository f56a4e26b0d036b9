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

Each segment is an input NAND2 with enable, two NAND mirror lines A and B of nine stages, line B one coarse step u behind line A, a 16-slice phase interpolator and a two-inverter output stage. The code n = 16c + f runs from 0 to 255. The segment inverts, so the master carries a rising and a falling edge through two segments each and locks to the mean of the two delays. Both detector inputs pass a copy of the segment input stage, so the loop sets four segments, input to output, to one period.

## Results

Every figure below is from a schematic simulation in ngspice 45 of the xschem leaf cells and the SPICE levels above them. The runs are the benches of `signoff/wurtap.toml` in the CI run of `signoff run` on this commit (tt 1.8 V 25 C, ss 1.71 V 105 C, ff 1.89 V -40 C).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Minimum segment delay (ps) | 459 | 606 | 365 | | line bench |
| Mean coarse step (ps) | 79 | 103 | 59 | at least 45 at ff | line bench |
| Coarse steps spare below 625 ps | 2.1 | 0.18 | 4.4 | at least 1 | line bench |
| Coarse steps spare above 833.3 ps | 11.2 | 13.7 | 8.0 | at least 1 | line bench |
| Fine codes whose step does not lengthen the delay | 0 | 0 | 0 | 0 | line bench |
| Largest fine step (ps) | 7.9 | 9.4 | 6.2 | | line bench |
| Largest rise-fall difference (ps) | 16 | 43 | 28 | | line bench |
LOOP_ROWS

The slow corner misses its low-end range row: the segment's fixed path is too slow there, and the fix is the next step of the design (doc/failures.rst). Both edges are measured everywhere, and the quarter-cycle error is the worse of the two.

![Step table at tt](doc/step_table_tt.png)

## Closing the loop in simulation

One transistor run of the whole loop (five segments, both receivers, detector, divider, about 2,300 MOSFETs) with the logic co-simulated through ngspice's d_cosim costs far more than the 30 minutes of one core that a point may take. A 40 ns piece cost 9.7 minutes of CPU time with the default solver, and KLU cut that by a third. The loop bench therefore takes the specification's two-run form at every point:

1. A settling run carries the loop from three fine codes below lock, with the filter's cycle counter preset, through the lock flag and ten updates. The segments are behavioural, with delays taken from a line bench ramp at the same corner, and the receivers, reference stage, detector and divider stay on transistors.
2. A transistor run of 72 reference cycles from the same start, with the same preset, gives the first updates and their sign, the quarter-cycle error at the codes reached (both strobe edges, the worse reported) and the supply power.

`locked` is 1 when the settling run raises and holds the lock flag and the transistor run's first three updates all move toward lock.

## Commands

On a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make loop-tt` | the closed loop at tt, 300 and 400 MHz, printing the lock flag and the quarter-cycle error |
| `make test` | the project's tests, then `signoff run`, whole, on `signoff/wurtap.toml` |

`make characterize` runs the logic's characterization sweep over eight codes around lock on the transistor loop at tt, 400 MHz. It is too long for CI and is run by hand.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog 13, xschem 3.4 with the SKY130 kit under `$PDK_ROOT`, Python 3.11 with pytest and matplotlib, and `signoff`, the sign-off command installed on the machine. `signoff`'s last line is its verdict, and only SIGNOFF PASS is signed off. Until every row is met the run ends in SIGNOFF OPEN, with each open item listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: receiver, mirror_stage, interpolator, detector, divider, output_buffer |
| `spice/` | SPICE levels above them: segment, master line, top |
| `rtl/` | loop logic in SystemVerilog |
| `benches/` | line and loop benches, and the d_cosim wrappers of the logic |
| `measure/` | measurement code used by the benches |
| `tests/` | tests of the measurement code, and the logic's Icarus bench and reset test |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `doc/` | design review, design failures, and the plots with their generator `plots.py` |
