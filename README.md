# nelo

nelo is a small open 3.3 V standard-cell library for IHP SG13G2, drawn only with the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos. It serves always-on control logic placed beside RF and analog blocks. Its sequential and clocking cells use the LECTOR leakage-control scheme, and each LECTOR cell has a plain twin drawn on the same template, so that the leakage saving is measured on extracted layout.

## 1. Getting started

Two commands serve on a fresh machine, from the root of a clone:

```
make          # builds every cell's views and both blocks into build/
make test     # runs the unit tests with pytest
```

`make` creates a Python virtual environment in `.venv` on first use. It draws each cell, writes its LEF, extracts and characterises the logic cells with ngspice at both corners, writes Liberty, Verilog models and datasheets, and places and routes the central block and the synthesised block nelo_ctrl (Section 7). `make central` builds only what the central stage judges. `make test` builds the extracted cells, the Liberty files and nelo_ctrl first, because some tests simulate the cells or read the block. `make views` copies the fresh views over the committed ones in `lef/`, `lib/`, `lib/central/`, `verilog/` and `doc/datasheets/`. `make lclayout` draws the lclayout trial of the cells it can draw (Section 3 of `layout/README.md`) in a second environment, `.venv-lclayout`, because lclayout 0.0.18 needs klayout 0.29. The library is signed off by the machine's `signoff` command, which the project needs beside the tools listed below. `signoff run signoff/central.toml` judges the central cells and `signoff run signoff/nelo.toml` the whole library, and only a run whose last line reads SIGNOFF PASS is signed off. `bash .ci/run` runs the whole check of continuous integration: installs, the central stage's build and sign-off, then the library stage's build, the tests and its sign-off.

The tools below must be on the machine.

| Tool | Use |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, LEF, abutment, logic, Liberty, arcs and every later check |
| IHP SG13G2 kit in `$PDK_ROOT` | layers, rules, device models, DRC and LVS decks, sg13g2_stdcell Liberty for comparison |
| KLayout and its Python module | layout generation, LEF writing |
| Magic and netgen | used by `signoff` for LVS and extraction |
| ngspice 45 | characterisation and benches |
| Yosys 0.69 and OpenROAD | synthesis, placement and routing of the blocks |
| Icarus Verilog | a unit test of the Verilog models |
| Python 3.11 or newer, make | build; `requirements.txt` lists the Python packages (jinja2, numpy, pytest, liberty-parser) |

## 2. Cells

The cells drawn so far are listed below. Widths are in sites of 0.48 um, and every cell is 5.04 um high. Areas are the figures CELL.area_um2 of `signoff run signoff/central.toml` for the first nine cells, run on the commit that added them, and of `signoff run signoff/nelo.toml` for the buffer, the tie cells and the fillers, run on the commit that added those.

| Cell | Function | Width (sites) | Area (um2) | Layout generator |
|---|---|---|---|---|
| nelo_inv_1 | Y = !A, plain | 3 | 7.2576 | klayout.db (layout/draw.py) |
| nelo_inv_lc_1 | Y = !A, LECTOR, Y-LCT with Y = 2 | 7 | 16.934 | klayout.db (layout/draw.py) |
| nelo_inv_lci_1 | Y = !A, LECTOR, Iso-LCT | 21 | 50.803 | klayout.db (layout/draw.py) |
| nelo_nand2_1 | Y = !(A & B), plain | 5 | 12.096 | klayout.db (layout/draw.py) |
| nelo_nand2_lc_1 | Y = !(A & B), LECTOR, Y-LCT with Y = 2 | 9 | 21.773 | klayout.db (layout/draw.py) |
| nelo_nand2_lci_1 | Y = !(A & B), LECTOR, Iso-LCT | 33 | 79.834 | klayout.db (layout/draw.py) |
| nelo_dlhq_1 | D latch, transparent while GATE is high, plain | 23 | 55.642 | klayout.db (layout/draw.py) |
| nelo_dlhq_lc_1 | D latch, transparent while GATE is high, LECTOR, Y-LCT with Y = 2 | 49 | 118.54 | klayout.db (layout/draw.py) |
| nelo_tap | well and substrate ties, row end cap | 3 | 7.2576 | klayout.db (layout/draw.py) |
| nelo_buf_2 | X = A, drive 2 | 7 | 16.934 | klayout.db (layout/draw.py) |
| nelo_tiehi | L_HI = 1 | 5 | 12.096 | klayout.db (layout/draw.py) |
| nelo_tielo | L_LO = 0 | 5 | 12.096 | klayout.db (layout/draw.py) |
| nelo_fill_1 | filler | 1 | 2.4192 | klayout.db (layout/draw.py) |
| nelo_fill_2 | filler | 2 | 4.8384 | klayout.db (layout/draw.py) |
| nelo_fill_4 | filler | 4 | 9.6768 | klayout.db (layout/draw.py) |

For comparison, sg13g2_inv_1 of the kit covers 1.44 x 3.78 um (5.44 um2), sg13g2_nand2_1 covers 1.92 x 3.78 um (7.26 um2), sg13g2_dlhq_1 covers 8.16 x 3.78 um (30.8 um2), sg13g2_buf_2 covers 2.40 x 3.78 um (9.07 um2), sg13g2_tiehi and sg13g2_tielo cover 1.92 x 3.78 um (7.26 um2) each, and sg13g2_fill_1, 2 and 4 cover 1.81, 3.63 and 7.26 um2, all at 1.2 V. The generator places and routes every cell from its CDL. Where lclayout drew the same cell in its trial, its drawing was 1 to 7 sites wider, except the tie cells, which it drew one site narrower with their pins off the Metal2 tracks (Section 3 of `layout/README.md`). The LECTOR latch misses the plan's width target of 36 sites, because at Y = 2 every LCT folds into two fingers, which gives 22 gate columns, and no column order has fewer than four diffusion breaks. Every other cell of the library is still open and listed in `signoff/pending`.

The logic cells are characterised at the specification's corners tt (3.3 V, 25 C) and ss (3.0 V, 125 C). The table below gives the inverters' figures at an input slew of 0.3 ns and a load of 0.02 pF (four `nelo_inv_1` inputs), from the committed Liberty files `lib/nelo_tt_3p30V_25C.lib` and `lib/nelo_ss_3p00V_125C.lib`, which the check rebuilt of `signoff run signoff/central.toml` holds equal to a fresh `make`. The kit's sg13g2_inv_1 runs at its own 1.2 V, and its figures are interpolated to the same point from the kit's typical (1.2 V, 25 C) and slow (1.08 V, 125 C) Liberty files. Delay and slew are in ps, leakage is the mean over the input states in pW.

| Figure | nelo_inv_1 tt | nelo_inv_lc_1 tt | sg13g2_inv_1 typical | nelo_inv_1 ss | nelo_inv_lc_1 ss | sg13g2_inv_1 slow |
|---|---|---|---|---|---|---|
| Delay, output rise | 209 | 379 | 181 | 268 | 553 | 245 |
| Delay, output fall | 170 | 243 | 173 | 231 | 376 | 236 |
| Slew, output rise | 172 | 975 | 144 | 239 | 1284 | 185 |
| Slew, output fall | 158 | 316 | 125 | 195 | 546 | 165 |
| Leakage | 0.484 | 0.289 | 63.0 | 59.5 | 106 | 307 |

The LECTOR inverter (Y = 2) leaks 0.598 times its twin at tt but 1.79 times at ss, and its rising edge is about six times slower.

The NAND2 pair is listed in the same way below, beside sg13g2_nand2_1 at its own 1.2 V. The series NMOS of both cells are 1.10 um wide, so the plain NAND2 falls within 6 % of nelo_inv_1 at the reference point (179 ps from A and 159 ps from B against 170 ps at tt).

| Figure | nelo_nand2_1 tt | nelo_nand2_lc_1 tt | sg13g2_nand2_1 typical | nelo_nand2_1 ss | nelo_nand2_lc_1 ss | sg13g2_nand2_1 slow |
|---|---|---|---|---|---|---|
| Delay A to Y, output rise | 216 | 403 | 184 | 277 | 593 | 249 |
| Delay A to Y, output fall | 179 | 249 | 221 | 255 | 399 | 307 |
| Delay B to Y, output rise | 229 | 428 | 192 | 294 | 628 | 259 |
| Delay B to Y, output fall | 159 | 232 | 215 | 239 | 386 | 307 |
| Leakage | 0.535 | 0.352 | 81.2 | 63.1 | 83.4 | 316 |

The LECTOR NAND2 (Y = 2) leaks 0.657 times its twin at tt and 1.32 times at ss, where its state A = B = 1 leaks 278 pW against 193 pW.

The latch pair is listed below beside sg13g2_dlhq_1 at its own 1.2 V. Delays are taken at the reference point, setup and hold of D against the falling GATE with both slews at 0.03 ns, in ps, and leakage is the mean over the six static states (D, GATE and the stored Q) in pW. Areas are in um2.

| Figure | nelo_dlhq_1 tt | nelo_dlhq_lc_1 tt | sg13g2_dlhq_1 typical | nelo_dlhq_1 ss | nelo_dlhq_lc_1 ss | sg13g2_dlhq_1 slow |
|---|---|---|---|---|---|---|
| Area | 55.6 | 118.5 | 30.8 | 55.6 | 118.5 | 30.8 |
| Delay D to Q, output rise | 417 | 1053 | 313 | 630 | 1692 | 468 |
| Delay D to Q, output fall | 414 | 1056 | 282 | 590 | 1687 | 426 |
| Delay GATE to Q, output rise | 399 | 920 | 289 | 611 | 1509 | 429 |
| Delay GATE to Q, output fall | 320 | 793 | 290 | 484 | 1321 | 439 |
| Setup, D rise | 118 | 338 | 105 | 179 | 507 | 162 |
| Setup, D fall | 185 | 536 | 46.2 | 283 | 865 | 75.6 |
| Hold, D rise | -115 | -334 | -97.2 | -175 | -504 | -149 |
| Hold, D fall | -182 | -534 | -36.5 | -281 | -863 | -61.0 |
| Leakage | 3.36 | 2.09 | 369 | 425 | 631 | 1701 |

The LECTOR latch leaks 0.622 times its twin at tt and 1.49 times at ss, and it is 2.3 to 2.9 times slower. Over temperature at tt its ratio is 0.284 at -40 C and 0.954 at 85 C, and it crosses 1 at 97 C. The three tables were read from the datasheets in `doc/datasheets/`, which `make datasheets` writes from the committed Liberty files and the kit's Liberty files, and which give every figure of each cell with the run that made it. The committed Liberty files and datasheets are those of `make` on the commit that made the arc step follow the output edge, and `signoff run signoff/central.toml` on that commit held them equal to a fresh build in check rebuilt.

The buffer is listed below beside sg13g2_buf_2 at its own 1.2 V, at the same reference point as the inverters. Its output stage is twice nelo_inv_1, so at 0.02 pF its output slews are half those of the inverter.

| Figure | nelo_buf_2 tt | sg13g2_buf_2 typical | nelo_buf_2 ss | sg13g2_buf_2 slow |
|---|---|---|---|---|
| Area | 16.9 | 9.07 | 16.9 | 9.07 |
| Delay, output rise | 197 | 178 | 280 | 251 |
| Delay, output fall | 231 | 177 | 304 | 250 |
| Slew, output rise | 82.0 | 61.2 | 125 | 89.5 |
| Slew, output fall | 73.4 | 52.8 | 105 | 78.4 |
| Leakage | 1.44 | 182 | 178 | 882 |

Each tie cell drives its output through one device whose gate the other device holds (a PMOS held on by an NMOS in nelo_tiehi, and the mirror in nelo_tielo), so no gate of a block is wired to a rail. Both devices conduct with no voltage across them, and no device is off between the rails. Their leakage is therefore at the floor of what the operating point resolves, 0.0000551 pW at tt and 0.0000338 pW at ss, against 58.1 pW (typical) and 14.3 pW (slow) in the kit's Liberty for sg13g2_tiehi. The fillers hold no device and carry only the frame layers of the row, so that any gap of whole sites closes the rails, NWell, pSD and ThickGateOx. The buffer and tie figures were read from their datasheets, written by `make` on the same commit, and `signoff run signoff/nelo.toml` on that commit held them equal to a fresh build in check rebuilt.

## 3. Row template

The template is fixed in `tech/template.toml`, which the layout generators, the LEF writer and the tests read. Its main values are given below.

| Item | Value |
|---|---|
| Site | `nelo_site`, 0.48 x 5.04 um, 12 Metal1 tracks of 0.42 um |
| Rails | Metal1, 0.44 um, VSS at the bottom and VDD at the top |
| Gate length and pitch | 0.45 um for both device types, 0.96 um pitch |
| NWell edge | y = 2.02 um, 0.62 um from N+ and P+ Activ |
| Pins | Metal1, on Metal2 tracks at x = 0.24 + 0.48 k, over Metal1 tracks 2 to 10 |
| Gate contacts | two rows between the Activ bands, at y = 1.62 and 2.10 um |
| Taps | `nelo_tap` every 30 um and at both ends of every row |

Logic cells carry no ties. NWell and ThickGateOx overhang every cell edge by 0.31 um and pSD overhangs the side edges by 0.07 um, so abutted cells merge these layers. A logic cell must never end a row, because its P+ Activ lies only 0.13 um inside its side edge, and `nelo_tap` supplies the NWell needed there. The site is the library's own and does not abut sg13g2_stdcell.

## 4. Characterisation

The characteriser in `char/` runs `signoff extract` for each logic cell and simulates that netlist with the kit's cornerMOShv models, one grid point a deck, in a worker pool of one single-threaded ngspice run per core that the process may use (its affinity mask). Delay is taken from 50 % to 50 %, and slew from 20 % to 80 %, with a straight input ramp. A transient is rerun until its stop time is at least three times the output's 90 % point, because LECTOR tails reach tens of nanoseconds at large loads, and until its time step is at most a twentieth of the output's 20 % to 80 % time, because a latch output switches in tens of picoseconds on an input ramp of nanoseconds. A rerun for the step takes half that ceiling. The index grid and the reason for each value are given in `char/liberty.py`.

| Item | Method |
|---|---|
| Index grid | input slew 0.03, 0.1, 0.3, 1, 3 ns; load 0.002, 0.006, 0.02, 0.05, 0.12 pF |
| Delay, slew | one transient per grid point and input edge, the slowest side state where several exist |
| Internal energy | supply energy less leakage and, for a rising output, the load's CV2 |
| Pin capacitance | input charge over swing at 0.3 ns and 0.02 pF |
| Leakage | DC operating point per input state with default abstol and gmin, written with a `when` condition; cell_leakage_power is the mean of the states |
| max_capacitance | load at which the slowest output transition reaches 3 ns, interpolated along the load axis (0.12 pF where it stays below) |
| max_transition | 3 ns on every input, the top of the slew grid |

A log with failed gmin or source stepping, a transient operating point, no convergence or any error fails the run, as does an output more than 10 % of VDD off its rail in a leakage state.

The latches are characterised by `char/sequential.py` on a smaller grid, because each constraint point is a search of about a dozen runs.

| Item | Method |
|---|---|
| Arc grid | input slew 0.03, 0.3, 3 ns; load 0.002, 0.02, 0.12 pF |
| D to Q | GATE held high, D ramped, as a combinational arc |
| GATE to Q | D at the new value, the latch started in the other state by `.ic` on Q_INT and QN_INT, GATE ramped up |
| Setup, hold | D moved against the falling GATE, at D and GATE slews of 0.03 and 3 ns, Q loaded with 0.02 pF |
| Least GATE pulse | a high pulse from the other state, at GATE slews of 0.03 and 3 ns, never shorter than one full ramp, so that the pulse reaches the rail |
| Criterion | Q on the intended side of VDD/2 10 ns after the last edge, and for hold at every point of the run, pass or fail |
| Search | secant with Illinois halving inside a bracket that reaches negative offsets, bisection where the margin saturates, to 5 ps within 20 runs; a bracket without a sign change, a failed run or an undecided search fails |
| Leakage | every static state (D, GATE, stored Q); the state is solved with Q_INT and QN_INT held by sources, then released with every inner net set by `.nodeset`, and the run fails unless Q_INT, QN_INT and Q sit within 10 % of VDD of the state |

At the greatest slew and least load of the latch grid (3 ns and 0.002 pF) Q switches in about 40 ps, driven by the inner stages rather than by the slow input. `tests/test_latch_fine_step.py` runs that point of nelo_dlhq_1 again at a fixed 1 ps step, with ngspice's own measurements, for D to Q and GATE to Q and both edges at tt and ss, and holds delay and transition of both committed Liberty sets within 5 % or 2 ps. The storage check is not a formality. Nodesets taken from the end of a writing transient left nelo_dlhq_lc_1 in the other state at -40 C and at 85 C with a clean log, which the check refused (Section 3 of `doc/design_review.rst`, N3).

A LECTOR output hands the next stage an edge with a long tail, not the straight ramp of that stage's tables. The two-stage bench `views/twostage.py` drives a nelo_inv_1 from each LECTOR cell and its twin at fo4, at the LECTOR cell's max_capacitance and at 0.12 pF, and compares the Liberty stage delay with ngspice at tt and ss. At fo4 and at max_capacitance the stage after a rising Y-LCT output is up to 8.5 % long in Liberty and the stage after a falling one up to 6.3 % short, so the datasheets of nelo_inv_lc_1 and nelo_nand2_lc_1 state a derate of -3.4 % and -2.8 % on the stage after a rising output and +4 % and +2 % after a falling one. The Iso-LCT cells drive like plain cells, and nelo_nand2_lci_1 gets +1 % after either edge. A derate was chosen over a library input waveform because one waveform serves every input pin, while plain and LECTOR outputs, which both drive the same pins, err in opposite directions. The derate was fitted at those two loads, with fanout gates that drive about four inputs, and at lighter loads the error after it has been seen beyond 5 %. With open fanout outputs and at 0.12 pF the error stays larger, after a plain output the stage is up to 9.9 % long in Liberty, and after a rising nelo_nand2_lc_1 output at ss the errors spread over 11 % (from -2.6 % at fo4 to +8.4 % at its max_capacitance), so two of its cases stay 0.3 % over 5 % after the derate. These cases are rows of `signoff/pending`. Every case within max_capacitance that stays over 5 % after the derate is listed in the bench by corner, driver, pin, load and edge, and the bench fails on a case over 5 % that is not listed and on a listed case that passes.

The leakage of the LECTOR cells over temperature is run by `char/temperature.py` (`make temperature`) on the netlists of `signoff extract`. Each LECTOR cell and its twin are run at process tt and 3.3 V at -40, 0, 25, 55, 85, 105 and 125 C, one input state and temperature a deck, with the characteriser's own leakage run and its rules, so at 25 C the figures equal the tt Liberty. The ratio of the mean leakage of a Y-LCT cell over its twin rises with temperature and crosses 1 at 92 C for nelo_inv_lc_1 and at 109 C for nelo_nand2_lc_1, and the Iso-LCT cells leak more than their twins over the whole range. At 125 C the state A = 1 of the inverter and A = B = 1 of the NAND2 leak most above the twin. The datasheet of each LECTOR cell lists its sweep, and Section 5 gives it. At tt and -40 C the cells draw a few fA, far below ngspice's default abstol, and a test holds the operating point of the LECTOR inverter there against a gear transient run out to 20 ms, within 2 %.

`make char report` writes `build/char/characterisation.md` with the CPU time of each cell and corner, an estimate for the whole library and the two-stage results, and `doc/characterisation.md` holds a copy from a run pinned to four cores (`taskset -c 0-3`), the basis on which CI is measured. In that run, on the commit that made the arc step follow the output edge, the central cells took 660 s of wall time for 1188 jobs, and the two latches 65 % of the CPU time. 436 of the 1044 arc grid points were run a second time for their step. A constraint search took 11.9 runs on average, because the capture margin saturates at the rails. With the 3 x 3 latch arcs, 2 x 2 constraints and those measured searches the characterisation report estimates 37.8 minutes on four cores for the library, over the 22 minute share of extraction and characterisation, which is a row of `signoff/pending`. On eight workers the central cells took 339 s with the present step rule and 257 s with the step set by the input ramp alone.

## 5. Sizing study

The Y of the library's LECTOR cells and the Iso-LCT cells come from the sizing study in `study/sizing/`, whose report `study/sizing/README.md` lists every variant. `make sizing` draws each variant with `layout/draw.py`, extracts it with `signoff extract` and simulates it at tt and ss driving four inputs of its plain twin from a 0.2 ns input edge. The leakage of every input state of every variant and twin is also taken at tt from -40 to 125 C, at ss at -40, 25 and 125 C and at ff (3.6 V) at 25 and 125 C, beside the nearest kit cell at its own 1.2 V. The target runs outside CI on a clean commit, and CI runs the study's unit tests and one variant end to end. The committed report comes from one run of both base cells on commit 218fc9d (397 s and 495 s on four workers each).

The library's Y is the one with the least leakage-delay product at tt and 25 C among the Ys whose every base cell leaks no more than its twin at tt from -40 to 85 C, with scores within 1 % taken as equal and the smaller Y preferred. Y = 3 and 4 leak more than the inverter's twin at 85 C (ratios 1.034 and 1.104), and Y = 2 has the least product of the rest, so the library's LECTOR cells are drawn at Y = 2. The table below gives the main results at tt from the report, with leakage as the mean-state ratio over the plain twin and delay as the worst edge over the twin's.

| Cell | Y or factors | Sites | Leakage ratio tt | Leakage ratio ss | Delay ratio tt |
|---|---|---|---|---|---|
| nelo_inv_lc_1 | Y = 2 | 7 | 0.598 | 1.79 | 2.25 |
| nelo_nand2_lc_1 | Y = 2 | 9 | 0.657 | 1.32 | 2.32 |
| nelo_inv_lci_1 | pull-up x4.2, pull-down x2.5, LCTs x6 | 21 | 2.06 | 6.10 | 1.028 |
| nelo_nand2_lci_1 | pull-up x5.15, pull-down x2.45, LCTs x6 | 33 | 2.43 | 5.26 | 1.030 |

The leakage of the Y-LCT cells against temperature is listed below as the mean-state ratio over the twin at tt, from the same run. The last column gives the temperature at which the ratio crosses 1, with its log interpolated linearly in temperature.

| Cell | -40 C | 0 C | 25 C | 55 C | 85 C | 105 C | 125 C | Crossing (C) |
|---|---|---|---|---|---|---|---|---|
| nelo_inv_lc_1 (Y = 2) | 0.290 | 0.365 | 0.598 | 0.808 | 0.961 | 1.078 | 1.222 | 92 |
| nelo_nand2_lc_1 (Y = 2) | 0.329 | 0.429 | 0.657 | 0.829 | 0.925 | 0.985 | 1.054 | 109 |
| Inverter at Y = 3 | 0.311 | 0.387 | 0.617 | 0.839 | 1.034 | 1.199 | 1.409 | 80 |
| Inverter at Y = 0.5 | 0.273 | 0.345 | 0.575 | 0.761 | 0.851 | 0.896 | 0.940 | none |

Larger LCTs cost little leakage at 25 C but much when hot. The split of the supply current by device and by PSP's junction components shows why. In the output-low state the PMOS diffusions on N1 and on the output sit 2 to 3 V in reverse bias, and the gate-edge component of their junction current, which scales with the LCT width alone, grows faster with temperature than the channel current that the LCT stack saves. At ss and 125 C it is 44 pA of the 65 pA that the Y = 2 inverter draws in that state, against 10 pA in its twin. Only Y = 0.5 and 0.75 keep the inverter below its twin up to 125 C, at a rising delay of 1.5 to 2 times that of Y = 2. The LECTOR cells save 40 % (inverter) and 34 % (NAND2) at tt and 25 C, against the LECTOR paper's 79.4 %, a figure from another process that is no target. The Iso-LCT cells match their twins' delay only by leaking two to two and a half times as much.

## 6. Sign-off status

Sign-off runs in stages, and each stage is a whole `signoff run` of its own configuration. CI builds the central cells and block alone (`make central`) and runs the central stage on them before anything of a later stage is built, so a fault in a later cell never hides the central verdict. The stages that exist so far are listed below. The sequential stage, `signoff/sequential.toml`, waits for the reset latch, the clock gate and the clock mux.

| Stage | Configuration | Cells | Block |
|---|---|---|---|
| central | `signoff/central.toml` | nelo_inv_1, nelo_inv_lc_1, nelo_inv_lci_1, nelo_nand2_1, nelo_nand2_lc_1, nelo_nand2_lci_1, nelo_dlhq_1, nelo_dlhq_lc_1, nelo_tap | nelo_central |
| library | `signoff/nelo.toml` | the nine central cells, nelo_buf_2, nelo_tiehi, nelo_tielo, nelo_fill_1, nelo_fill_2, nelo_fill_4 | nelo_ctrl |

In the central stage the checks drc, abutment, lvs, pex, lef, original, lock, rebuilt, logic, liberty and arcs pass on the nine cells, and the check routed passes on the central block. The tap has no logic, so logic and arcs have nothing to simulate there. The check faults plants the D/GATE swap of the latches (`tests/faults/latch_d_gate.patch`, a patch to the generator's netlist reader) in a copy of the project, and lvs fails on both latches.

Four benches of the project run in each stage on the extraction of `signoff` itself. They are listed below with the rows that they serve.

| Bench | Deck | Rows |
|---|---|---|
| leakage | `signoff/benches/leakage.sp` | leak_ratio (worst mean-state ratio of a Y-LCT pair, at most 1.0 at tt), leak_ratio_hot (the same at tt at -40 and 85 C), leak_saving (printed) |
| delay | `signoff/benches/delay.sp` | iso_delay_tt (Iso-LCT delay over the twin's, at most 1.05 at tt), iso_delay_ss and settling (printed) |
| open_edge | `signoff/benches/open_edge.sp` | open_edge (greatest excursion of Q when either latch opens with D equal to its stored value, at most 50 mV) |
| levels | `signoff/benches/levels_central.sp`, `levels_nelo.sp` | voh_drop and vol (static levels of every LECTOR output, at most 50 mV each at ss at -40 and 125 C) |

The leakage bench takes the inverter and NAND2 pairs from one operating point. A held latch state cannot be released into an operating point of its own within one deck (Section 3 of `doc/design_review.rst`, N3), so every stored state of both latches is written through D and GATE and held to the end of a gear transient of 5 s. A LECTOR node settles as 1/t, and a hold of 20 ms, as first planned, left the LECTOR latch up to 44 % above its operating point at tt and -40 C, while 5 s brings every held state within 0.6 %. `tests/test_leakage_bench.py` holds each held state within 2 % of the per-state operating point of `char/temperature.py` at tt at -40 and 85 C. A held Q that is off its rail makes the bench print no ratio, which fails both rows, and a test shows it with a write cut short. The mean-state ratios of the three pairs are listed below, from `signoff run signoff/central.toml` on the commit that added the latch pair.

| Pair | tt, -40 C | tt, 25 C | tt, 85 C | ss, 125 C |
|---|---|---|---|---|
| nelo_inv_lc_1 over nelo_inv_1 | 0.293 | 0.598 | 0.961 | 1.79 |
| nelo_nand2_lc_1 over nelo_nand2_1 | 0.333 | 0.657 | 0.925 | 1.32 |
| nelo_dlhq_lc_1 over nelo_dlhq_1 | 0.283 | 0.622 | 0.954 | 1.49 |

leak_ratio therefore passes at 0.657 and leak_ratio_hot at 0.961 (85 C), and iso_delay_tt passes at 1.027. open_edge gave 21.0 mV at tt and 19.7 mV at ss, and `char/open_edge.py` runs the same deck at fs and -40 C in the tests (20.7 mV), because a corner of its own would bind every check of the stage. The printed stretch rows that miss stand in `signoff/pending`.

The levels bench reads every output of every cell with logic, unloaded, in every input state and every stored state. Each cell has a file of its own under `signoff/benches/levels/`, and the deck of each stage includes the files of its configuration's cells alone, because `signoff` keeps the subcircuit lines of a cell that it does not supply. A state with the latch closed is written through D and GATE and then held for more than 10 us. Each output is read twice, 1 us apart, at the end of a gear transient, and the bench's post script `char/levels.py` takes the rows' figures over the LECTOR outputs and prints those of the plain outputs beside them. It fails the run when an output moves by more than 1 mV per microsecond, sits more than 10 % of VDD from the rail of its state, or lacks a read. Trapezoidal integration left a held plain latch 7.5 uV off its operating point, so the deck integrates with gear. Both rows declare `as_printed`, because `signoff` doubts a figure between 5 uV and 1.6 mV against a 50 mV limit as one printed in volts. `make levels` runs the central deck at the same points on the netlists of `signoff extract`, and the datasheet of each LECTOR cell lists its own worst levels from that run. The figures of `signoff run signoff/central.toml` on the commit that added the bench are listed below in uV.

| Figure | ss, -40 C | ss, 125 C | Output at 125 C |
|---|---|---|---|
| VDD less the lowest VOH of a LECTOR output (voh_drop) | 0.314 | 1.00 | nelo_dlhq_lc_1, D = 1, GATE = 1, Q = 1 |
| Highest VOL of a LECTOR output (vol) | 0.0323 | 1.61 | nelo_nand2_lci_1, A = 1, B = 1 |
| VDD less the lowest VOH of a plain output | 0.0000117 | 0.0429 | nelo_nand2_1, A = 0, B = 1 |
| Highest VOL of a plain output | 0.0000141 | 0.270 | nelo_nand2_1, A = 1, B = 1 |

One level is held to a hand estimate in `tests/test_levels.py`. nelo_inv_1 with A low at ss and 125 C sits 0.0326 uV below VDD, which is the off current of its NMOS (7.24 pA, with the output clamped at VDD) through the on-resistance of its PMOS (4.51 kOhm, from a 1 mV step of that clamp).

The library stage runs the same checks, benches and fault on all fifteen cells against the specification's limits, and routed on the block nelo_ctrl. Its levels deck adds the buffer and the tie cells. The tie cells have logic but no arcs, so logic holds each output at its rail at tt and ss and arcs has nothing to simulate there, and the fillers, like the tap, have neither. The arcs check does not simulate the leakage of the tie cells, so `tests/test_char_sim.py` holds it to a hand estimate of zero (below 1 fW at tt and ss). The central stage compares its own Liberty set, `lib/central/`, in check rebuilt, and the library stage compares `lib/`, which holds every cell. On the commit that added the levels bench and the latch pair, `signoff run signoff/central.toml` and `signoff run signoff/nelo.toml` each passed every check, with goals not applicable, and ended SIGNOFF PASS. The library stage gave the levels of the central stage to three digits, because the buffer and the tie cells sit closer to their rails than nelo_nand2_1 (at most 0.094 uV at 125 C). `bash .ci/run` on a clean clone of commit 52d616e, with an empty HOME and pinned to four cores (`taskset -c 0-3`), took 1817 s and printed SIGNOFF PASS for both stages. Its longest parts were the characterisation of the central cells (668 s, against 660 s in the run of the characterisation report), the unit tests (434 s) and the two sign-off runs (about four minutes each). The clone had no lock folder beside it, so its runs found nothing to compare in check lock, which passed in the runs of the working tree. Every item not met yet, and every cell, block, study and fault of the library not built yet, is a row of `signoff/pending`, which CI prints. The files `signoff/*.limits.toml` are the specification's limits and are kept unchanged.

## 7. Blocks

The central block (`flow/central.v`, module nelo_central) holds an inverter chain with branches, a net of NAND2 gates and both latches on the same D and GATE, with 11 nelo_inv_1, 26 nelo_inv_lc_1, 1 nelo_inv_lci_1, 11 nelo_nand2_1, 1 nelo_nand2_lc_1, 1 nelo_nand2_lci_1, 1 nelo_dlhq_1 and 1 nelo_dlhq_lc_1 cells in three rows of 92.16 um. Every cell output drives a cell input or a block output. OpenROAD places and routes it with `flow/route.tcl` on Metal2 to Metal4, with Metal1 rails and Metal4 straps, and KLayout merges the cells' GDS into the block GDS with `flow/def2gds.py`. `make block` builds it, and `make` includes it.

`nelo_tap` is placed every 30 um, at both ends of every row, and in every gap that placement leaves. A bare gap in a row of two sites or more breaks NW.c1, NW.b and TGO.e, because NWell and ThickGateOx reach only 0.31 um past a cell's side edge. The central block keeps `nelo_tap` as its fill, because the fillers belong to the library stage and the central stage must not wait for them (Section 4 of `doc/design_review.rst`, T4). `flow/pack.tcl` therefore moves the cells so that every gap is a whole number of taps. A row segment can then close only where the cells in it add up to whole taps less its own length, and the cells that are not whole taps wide are the plain NAND2 and the latch, two sites past a whole tap, and the LECTOR inverter, one site past. The packer therefore first keeps the placement order, and where that leaves no solution it brings such cells together in groups of whole taps. The cells of a row set must add up to whole taps as well, so the branch that drives V ends in a plain NAND2. The chain of the central block holds nine NAND2 stages so that enough of these cells spread along the rows.

The block nelo_ctrl is synthesised from RTL (`flow/rtl/nelo_ctrl.v`), an always-on control function of the kind the library serves. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| word[7:0] | input | word compared with the match value |
| load | input | the match value follows word while load is high (a latch) |
| enable | input | match and the flags are low while enable is low |
| mode[1:0] | input | mode, decoded one-hot onto mode_sel |
| sample | input | GATE of the two latches that hold match |
| match | output | word equals the match value, under enable |
| mode_sel[3:0] | output | one-hot decode of mode |
| ident[3:0] | output | constant 4'b1001, from the tie cells |
| flag, flag_lc, flag_lci | output | the held match under enable, through plain, Y-LCT and Iso-LCT gates |

Yosys (`flow/synth.tcl`) maps the RTL with `abc -liberty` and `dfflibmap` on the tt Liberty file, with every `_lc_` and `_lci_` cell marked dont_use, and maps the constants onto nelo_tiehi and nelo_tielo with hilomap. The two latches that hold match and the flag gates are instantiated by hand beside the synthesised logic, in plain, Y-LCT and Iso-LCT cells, so that the block uses every row cell. `flow/netlist_check.py` fails the build when the mapped netlist holds a cell that it may not hold, such as a dont_use cell that slipped in. OpenROAD places the block with the same `flow/route.tcl` as the central block, with `set_dont_use` on the `lc` and `lci` cells and `set_dont_touch` on the instances placed by hand, because the resizer would otherwise swap a LECTOR cell for its twin (Section 4 of `doc/design_review.rst`, T1). It runs `repair_design`, whose only buffer is nelo_buf_2, and closes every gap of the rows with `filler_placement` on nelo_fill_4, nelo_fill_2 and nelo_fill_1. The flag cells are fixed in the first row with gaps of 1, 2, 3 and 4 sites between them, and `flow/gaps.py` fails the build unless each gap is closed exactly by fillers (fill_1, fill_2, fill_2 with fill_1, and fill_4). After routing, `flow/netlist_check.py` fails the build when the routed DEF lacks an `lc` or `lci` instance of the netlist or holds it on another master. `make block_nelo` builds it, and `make` includes it.

On commit ecca946 the routed nelo_ctrl held 91 logic cells (37 nelo_nand2_1, 35 nelo_inv_1, 9 nelo_dlhq_1, two of each tie cell, one nelo_buf_2 and one of each LECTOR cell), 24 taps and 155 fillers (100 nelo_fill_4, 30 nelo_fill_2 and 25 nelo_fill_1) in six rows of 96 um, and `make block_nelo` took 7.3 s. Eight of the nine nelo_dlhq_1 hold the match value, which the RTL infers as a latch, so Yosys warns of an inferred latch on every build. With no clock and the Liberty files' 3 ns max_transition, `repair_design` found no net to mend, so the one nelo_buf_2 is the cell placed by hand. A run with a 0.3 ns slew limit, outside the build, showed both sides of the guard. Without `set_dont_use` and `set_dont_touch` the resizer put plain cells in place of four LECTOR instances, and with them it stopped with RSZ-3006, because it could not buffer net match, which feeds both latches placed by hand. A block that asks for slews below the Liberty limit therefore does not build yet. A bare gap of one site passed the kit's DRC in a copy of the block with that filler removed, because the NWell and ThickGateOx overhangs of the cells on both sides meet, while bare gaps of two to four sites failed NW.c1, NW.b and TGO.e, so only `flow/gaps.py` shows that the one-site gap is filled.

## 8. Layout and views

| Path | Contents |
|---|---|
| `cells/*.cdl` | hand-written transistor netlists, the schematics for LVS |
| `layout/draw.py`, `layout/place.py`, `layout/route.py` | klayout.db cell generator, its gate-column placer and its grid router |
| `layout/plans.py` | column orders that fix a cell's placement, and the tap's plan |
| `char/` | characteriser with its latch benches (`char/sequential.py`) and boundary search (`char/search.py`), Liberty writer, CPU record, leakage over temperature (`char/temperature.py`), the open-edge run at fs (`char/open_edge.py`) and the static-level runs and post script of the levels bench (`char/levels.py`) |
| `views/lef.py`, `views/verilog.py`, `views/datasheet.py` | LEF, Verilog and datasheet writers |
| `views/twostage.py` | two-stage bench of Liberty stage delays after a LECTOR driver |
| `cells/cells.toml` | function, plain twin and nearest kit cell of each cell |
| `flow/` | block netlists and RTL, Yosys and OpenROAD scripts, netlist and filler checks, GDS merge |
| `lef/`, `lib/`, `verilog/`, `doc/datasheets/` | committed views, compared with fresh builds by `signoff` |
| `doc/characterisation.md` | characterisation report: CPU record, library estimate and two-stage bench |
| `study/prelayout/` | pre-layout benches of the plan's open questions |
| `study/sizing/` | Y sweep and Iso-LCT search, with its report `study/sizing/README.md` |
| `signoff/benches/` | decks of the specification's delay, leakage and level rows and of the open-edge row, with one level file per cell in `signoff/benches/levels/` |
| `doc/design_review.rst` | findings of the design reviews and the tests that cover them |
