# Layout generation

Every cell is drawn from its hand-written CDL in `cells/` and the row template in `tech/template.toml`, so the layout never feeds the schematic. Two generators exist. LibreCell's lclayout places and routes a cell with the technology file `lclayout_tech.py`, and `lclayout_run.py` adds the template layers (ThickGateOx, NWell, pSD, rails, boundary, Metal1 pins and labels) with the frame code of `draw.py`. The klayout.db generator `draw.py` places the devices of a cell in gate columns by the plan in `plans.py`, draws diffusion straps and gate contacts from the CDL's nets, adds the plan's Metal1 wires and pins, and refuses a plan whose Metal1 joins contacts of two nets.

## 1. Generator of each cell

Each cell is drawn by the generator named in the table below. `make layout` runs `draw.py`, and `make lclayout` draws the lclayout trial of a cell into `build/lclayout/`.

| Cell | Generator | Reason |
|---|---|---|
| nelo_inv_1 | draw.py | lclayout result breaks the template's pin rule, see Section 2 |
| nelo_inv_lc_1 | draw.py | as nelo_inv_1 |
| nelo_nand2_1 | draw.py | lclayout result breaks the pin rule and NW.d1, see Section 2 |
| nelo_nand2_lc_1 | draw.py | lclayout leaves Y open and fails its own LVS, see Section 2 |
| nelo_tap | draw.py | holds no device, only ties drawn from plain layers |

## 2. lclayout trial

lclayout 0.0.18 was run on both inverters, and its cells were judged by `signoff run signoff/central.toml --only drc,lvs,lef,abutment`. Both were clean in DRC and LVS. The table below compares them with the drawings of `draw.py`.

| Item | lclayout | draw.py |
|---|---|---|
| nelo_inv_1 width | 4 sites | 3 sites |
| nelo_inv_lc_1 width | 6 sites | 5 sites |
| Pin columns | x = 0.48 k, off the Metal2 tracks | Metal2 tracks, x = 0.24 + 0.48 k |
| Pin width | 0.16 um, too narrow for a Via1 with its enclosure | 0.22 um |
| Contacts per source or drain | one | a full column |
| Repeatable result | only with a fixed hash seed and address randomisation off | yes |

The width follows from lclayout's cell outline, which is always one gate pitch wider than its gate columns. Its placer iterates over Python sets, so the placement depends on the hash seed, and one run reported a routed inverter whose output was open (its own LVS caught it). `lclayout_run.py` therefore restarts itself with a fixed seed and refuses a cell that fails lclayout's LVS, with no option to write it anyway. Because committed LEF views must equal rebuilt ones and pins must sit on Metal2 tracks, the lclayout cells do not fit the template, and `draw.py` draws both inverters. Each new cell is tried in lclayout first, and the table in Section 1 records the outcome.

The NAND2 pair was tried in the same way. `make lclayout` was run on two cores (`taskset -c 6,7`) for both inverters and both NAND2 cells. lclayout drew nelo_nand2_1 in 0.7 s with its own LVS matching, and failed on nelo_nand2_lc_1 after 50.8 s, which ended the make with an error. The cells that came out were judged by `signoff run build/lclayout_trial.toml --only drc,lvs,lef,abutment` (32.7 s). That configuration was a temporary copy of `signoff/central.toml` named lclayout-trial, which read the GDS in `build/lclayout/`, LEF views written from them by `views/lef.py` and a `nelo_tap` drawn by `draw.py`. nelo_nand2_1 passed LVS and LEF but failed DRC once on NW.d1, and the abutment rows failed 13 times on the same rule. The inverters took 0.5 s and 8.5 s in lclayout and were clean again. The table below compares nelo_nand2_1 with its drawing by `draw.py`, whose DRC and LVS were clean in `signoff run signoff/central.toml`.

| Item | lclayout | draw.py |
|---|---|---|
| Width | 6 sites | 5 sites |
| Pin columns (A, B, Y) | x = 1.92, 0.96 and 2.40 um, off the Metal2 tracks | x = 0.72, 1.68 and 1.20 um, on the Metal2 tracks |
| Pin width | 0.16 um | 0.22 um |
| Contacts per source or drain | one | a full column (five in PMOS, three in NMOS) |
| DRC | one NW.d1 error, NMOS Activ 0.61 um from NWell | clean |
| LVS | clean | clean |

The NW.d1 error comes from `lclayout_tech.py`, which applies the larger band margin (0.31 um) to both bands. The 1.10 um NMOS of the NAND2 fills its band, so its Activ ends 10 nm above the band and 0.61 um from the NWell edge, where 0.62 um is required. The inverters' narrower NMOS leave room. A run with the NMOS margin (0.30 um) in a scratch copy of the technology file put NMOS Activ 0.62 um from NWell, but that cell was not put through DRC and `lclayout_tech.py` is unchanged. The pin rule alone keeps nelo_nand2_1 with `draw.py`.

On nelo_nand2_lc_1 lclayout placed the six devices in three gate columns, which gives 8 sites against 7 for `draw.py`. With the runner's fixed seed (0) its router reported success after 938 of its 1000 PathFinder iterations, but the N1 wire crosses the right-hand column between the two Y contacts, and the NMOS-side Y contact keeps only its 0.26 um square pad. The DRC cleaner then found its minimum-area constraints unsatisfiable, and lclayout's own LVS found the drain of MNL on a net of its own, so `lclayout_run.py` refused the cell. Runs with hash seeds 1 and 2 and address randomisation left on failed as well. Seed 1 stopped after 64.2 s when the router reached its 1000 iterations, and seed 2 failed after 58.8 s in the same way as seed 0. `LCLAYOUT_CELLS` in the Makefile therefore leaves nelo_nand2_lc_1 out, and `make lclayout` then completes in 11.4 s on two cores.

lclayout 0.0.18 fails on klayout 0.30 in its notch filling, so its venv (`.venv-lclayout`) holds klayout 0.29.12. It also reads the channel type from the first letter of the model name, so `lclayout_run.py` renames the kit's models to NMOS and PMOS in the netlist it hands over.
