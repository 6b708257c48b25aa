# Layout generation

Every cell is drawn from its hand-written CDL in `cells/` and the row template in `tech/template.toml`, so the layout never feeds the schematic. The library's cells come from the klayout.db generator `draw.py`, which places the devices with `place.py` and routes the nets with `route.py` from the CDL alone. A plan in `plans.py` may fix the column order of a cell, but it names no wire coordinates. LibreCell's lclayout is tried on every new cell as well, with the technology file `lclayout_tech.py`, and `lclayout_run.py` adds the template layers to its result with the frame code of `draw.py`.

## 1. Placement

Each PMOS is placed over an NMOS in one gate column where they share a gate net. When several devices share a gate net, each PMOS is paired with the NMOS of its own stage, the one that reaches the most of its diffusion nets. The two LCTs of a LECTOR stage have different gates and share the output, so they are placed in one split column whose two gates are contacted in the two contact rows of the template. A device wider than its band (1.10 um NMOS, 2.09 um PMOS) is folded into the fewest equal fingers that fit, and the fingers are placed as parallel devices.

The columns are ordered and each device is oriented by a dynamic programme over the set of columns placed so far. A step between two columns is two sites where both bands share diffusion and three sites where either band needs a break, and every site is weighted by the number of signal nets that cross the step. The least width therefore comes first and the least wire length second, and a supply at the ends of the row is preferred. Among orders of equal cost the one with fewer diffusion breaks, counted band by band, is taken, so a device keeps sharing diffusion with its neighbour where only the other band breaks. Remaining ties go to the first column in name order, so the result does not depend on the order of the CDL. Above 12 columns the programme keeps only the 2000 best partial orders of each size, because it grows with two to the power of the column count, so a plan's column order may still beat it there.

## 2. Routing

The router works on a grid of Metal1 and Metal2 nodes whose columns are the Metal2 tracks, the diffusion straps, the gates and the poly tabs, and whose rows are the Metal1 tracks, the two gate contact rows and the strap ends, filled in to at most 0.12 um in x and 0.10 um in y. A node is free for a net where a box of the wire's width centred on it keeps the space rule (M1.b, M1.e for the rails, M2.b) from every shape of another net. Because the grid steps are smaller than any shape grown by its space, checking the nodes is enough to keep every wire legal. Via1 gets a Metal1 pad of 0.30 um, which meets M1.d on its own, and a Metal2 pad of 0.29 um.

Each net joins its diffusion straps, one contact for every gate column it drives and, for a port, one pin. Neighbouring columns whose gates share a net in one contact row (the fingers of a folded device) are joined by a poly bridge along that row and need one contact between them. A column that holds a single device is bridged in both rows, because its gate reaches both. Bridges of one net that meet in such a column form one piece of poly, which needs one contact as well. This happens where a device has more fingers in one band than in the other. Once a gate has its contact, every other place on the same poly counts as part of the net for the cost of a second contact, so a net can pass under a Metal1 wall on poly. Metal2 keeps clear of the rails, where the power vias of a block land. A gate contact is chosen during the search from six places, the two contact rows at the gate and on a poly tab 0.40 um to either side, and a place is taken only if its Metal1 pad and poly keep their spaces. A pin is a Metal1 bar 0.22 um wide over three Metal1 tracks between tracks 2 and 10, on a Metal2 track (x = 0.24 + 0.48 k) where a Via1 and a Metal2 wire fit on at least one of its tracks. Paths are searched with A* and a cost for each bend, and Metal2 costs three times Metal1 plus 4 um for each via.

Nets are routed in order of falling span. A net that finds no room is searched again with the routed nets allowed at a high cost, the nets that this path crosses are ripped up and queued again, and the net is routed first. A pass gives up after eight rip-ups per net. The first pass allows Metal1 only, and Metal2 is allowed only when it fails. When the Metal2 pass fails as well, a third pass is run in which a node costs 1 um more each time a net, searched past the routed nets, comes too close to another net there. Nets that keep ripping each other up around one gate column are thus pushed apart. This pass gives up after 20 rip-ups per net. A net that still cannot be routed raises an error, and no GDS is written. After routing, a gap narrower than the space rule between two shapes of one net is filled with the box around the two edges of the gap. Where that box comes too close to another net, only the part where two parallel edges face each other is filled. The generator then checks width, space and area of Metal1, Metal2 and poly, and refuses Metal1 that joins contacts of two nets and gate poly over Activ that has no contact.

Every choice is taken in a fixed order, so two runs give equal GDS, which is written without time stamps. A unit test draws two cells in processes with different hash seeds and compares the files.

## 3. Generator of each cell

Each cell is drawn by the generator named in the table below. Widths are in sites of 0.48 um. The draw.py widths of the nine central cells, the first nine rows, are those printed by `make layout`, and `signoff run signoff/central.toml` judged those cells clean in drc, abutment, lvs, lef and original on the commit that added this table. `make lclayout` draws the lclayout trial into `build/lclayout/`, and Section 4 gives the runs behind the lclayout widths.

| Cell | Generator | draw.py | lclayout | Reason |
|---|---|---|---|---|
| nelo_inv_1 | draw.py | 3 | 4 | lclayout puts pins off the Metal2 tracks |
| nelo_inv_lc_1 | draw.py | 7 (5 at Y = 1) | 6 at Y = 1, none at Y = 2 or 3 | as nelo_inv_1, and lclayout stops at Y = 2 and 3 |
| nelo_inv_lci_1 | draw.py | 21 | not tried | drawn from the sizing study's result, see below |
| nelo_nand2_1 | draw.py | 5 | 6 | lclayout breaks the pin rule and NW.d1 |
| nelo_nand2_lc_1 | draw.py | 9 (7 at Y = 1) | none at Y = 1 or 2 | lclayout leaves Y open and fails its own LVS at Y = 1, and stops at Y = 2 |
| nelo_nand2_lci_1 | draw.py | 33 | not tried | as nelo_inv_lci_1 |
| nelo_dlhq_1 | draw.py | 23 | 28 to 30 | lclayout breaks the pin rule and NW.d1 |
| nelo_dlhq_lc_1 | draw.py | 49 | not run | `LCLAYOUT_CELLS` leaves it out, because lclayout stops on LECTOR stages at Y = 2 |
| nelo_tap | draw.py | 3 | not tried | holds no device, only ties drawn from plain layers |
| nelo_buf_2 | draw.py | 7 | none, 8 with `--fold` | lclayout does not fold the output stage, and folded it breaks M1.d and puts pins off the Metal2 tracks |
| nelo_tiehi | draw.py | 5 | 4 | lclayout puts the pin off the Metal2 tracks |
| nelo_tielo | draw.py | 5 | 4 | as nelo_tiehi |
| nelo_fill_1 | draw.py | 1 | not tried | holds no device, so lclayout has nothing to place |
| nelo_fill_2 | draw.py | 2 | not tried | as nelo_fill_1 |
| nelo_fill_4 | draw.py | 4 | not tried | as nelo_fill_1 |

The LECTOR cells are drawn at the library's Y = 2 from the sizing study, and the Iso-LCT cells came from the same run. At Y = 2 each LCT folds into two fingers, and both cells route on Metal1 alone. lclayout stopped on nelo_inv_lc_1 at Y = 3 after 0.6 s, and at Y = 2 on both nelo_inv_lc_1 and nelo_nand2_lc_1 after 0.3 s and 0.4 s (`layout/lclayout_run.py` run alone on each), each time with an assertion that a diffusion node reserved for N2 was used for Y, so `LCLAYOUT_CELLS` leaves both out. lclayout was not run on the Iso-LCT cells, whose networks and LCTs are folded into up to six fingers each. Their LCT fingers sit in neighbouring split columns, whose gates `draw.py` joins with poly bridges along both contact rows. Each output still forms a Metal1 wall between the bands, so they use Metal2 (`make layout` prints it). Their A networks (and the B network of the NAND2) have more PMOS than NMOS fingers, and the PMOS-only columns are bridged in both rows. Because each such piece of poly is contacted once (Section 2), nelo_nand2_lci_1 has two gate contacts fewer than on the commit that added the table, and nelo_inv_lci_1 has one A contact in the lower row instead of the upper. Both keep their widths, and `signoff run --only drc,lvs,abutment` judged the new drawings clean.

`draw.py` also draws the variants of the sizing study (`study/sizing/variants.py`), whose pull-up and pull-down factors run from 1 to 6 in steps of 0.05 and whose LCT factors run from 0.5 to 6. A seeded sample of 316 variants of both bases, holding every corner of that grid, was drawn without a failure, at most 11.1 s for one cell, and `signoff run --only drc,lvs` passed all of them.

`draw.py` draws nelo_dlhq_1 in 10 gate columns with two diffusion breaks, both in the NMOS band: one between the cross-coupled NAND2 pair and the output inverter, and one between the R_N stage and the input inverter. These breaks limit the width. The PMOS of all six stages share diffusion in one run. In the NMOS band each series stack and each inverter has one end on VSS and one on its output, and two of them can share only their VSS ends, so the six form three chains at least. Ten columns and two breaks give 2 x 10 + 1 + 2 = 23 sites against the target of 24. Every stage output joins its PMOS and NMOS straps across the channel, and such a joint is a Metal1 wall that no other net can pass on Metal1, because the straps fill both bands. Metal1 alone therefore cannot route the latch, and four nets (S_N, R_N, QN_INT and GATE) cross walls on Metal2 through eight Via1. The plain inverter and NAND2 need no Metal2.

`draw.py` draws nelo_dlhq_lc_1 in 22 gate columns with four diffusion breaks, which gives 2 x 22 + 1 + 4 = 49 sites against the target of 36. Each stage of nelo_dlhq_1 becomes a LECTOR stage at Y = 2, and every LCT folds into two fingers (3.60 um PMOS into two of 1.80 um, 2.20 um and 1.60 um NMOS into two of 1.10 um and 0.80 um). The 22 columns alone take 45 sites, so the target cannot be met, and `signoff/pending` lists the miss. The placer puts each NAND2 stage in a diffusion run of its own and the two inverter stages in one run, where they share their VDD and VSS ends. No order does better. In the NMOS band the N2 node of every stage joins three diffusions (the input device and two LCT fingers), so each of the six is the end of a run. The NMOS stack of a NAND2 stage shares NS, and its two PMOS above share either N1 or VDD. If they share VDD, the VSS end of the stack lies under N1, which no device of another stage carries. If they share N1, the N2 end of the stack lies under VDD, which no LCT carries, and the two LCT fingers on N2 are cut off from the stack. Each of the four NAND2 stages therefore adds at least one end, and ten ends need five runs. An exhaustive search over every order and orientation of the placer's 22 columns, run once outside the tree (8.6 min), found none with fewer than four breaks. `plans.py` therefore holds no order for the cell, and the generator is unchanged.

As in nelo_dlhq_1, every stage output is a Metal1 wall, and 13 nets cross walls on Metal2 through 32 Via1: D, D_N, S_N, R_N, QN_INT and the LCT gate nets N1I, N2I, N2S, N1R, N1Q, N2Q, N1N and N2N. `.venv/bin/python layout/draw.py nelo_dlhq_lc_1` draws it in 12.4 s with 324 net routings. `signoff run --only drc,lvs,lef,abutment,original,pex` on a scratch copy of `signoff/central.toml` judged it clean (CELL.area_um2 118.54), and `--only routed` passed on the central block, which holds both latches. The fault latch_d_gate of the central stage swaps D and GATE on the devices of both latches as `cdl.py` reads them, and `--only faults` reported it caught by lvs on both latches.

The buffer, the tie cells and the fillers belong to the library stage, `signoff/nelo.toml`, which judged their draw.py drawings clean in drc, abutment, lvs, lef and original on the commit that added them (Section 6 of the README). A filler has a plan in `plans.py` that gives its width and marks it frame only, so it is not placed or routed. It holds the frame layers alone (prBoundary, the Metal1 rails with their pins and labels, NWell, ThickGateOx and pSD), and a filler netlist that holds a device is refused. The two devices of a tie cell have different gates and no diffusion net in common, so `place.py` gives each a gate column of its own. lclayout places them in one split column, which is where its tie cells gain a site.

## 4. lclayout trial

lclayout 0.0.18 was run on both inverters, and its cells were judged by `signoff run signoff/central.toml --only drc,lvs,lef,abutment`. Both were clean in DRC and LVS. The table below compares them with the earlier hand-planned drawings of `draw.py`, which had the widths of Section 3.

| Item | lclayout | draw.py |
|---|---|---|
| nelo_inv_1 width | 4 sites | 3 sites |
| nelo_inv_lc_1 width | 6 sites | 5 sites |
| Pin columns | x = 0.48 k, off the Metal2 tracks | Metal2 tracks, x = 0.24 + 0.48 k |
| Pin width | 0.16 um, too narrow for a Via1 with its enclosure | 0.22 um |
| Contacts per source or drain | one | a full column |
| Repeatable result | only with a fixed hash seed and address randomisation off | yes |

The width follows from lclayout's cell outline, which is always one gate pitch wider than its gate columns. Its placer iterates over Python sets, so the placement depends on the hash seed, and one run reported a routed inverter whose output was open (its own LVS caught it). `lclayout_run.py` therefore restarts itself with a fixed seed and refuses a cell that fails lclayout's LVS, with no option to write it anyway.

The NAND2 pair was tried in the same way. `make lclayout` was run on two cores (`taskset -c 6,7`) for both inverters and both NAND2 cells. lclayout drew nelo_nand2_1 in 0.7 s with its own LVS matching, and failed on nelo_nand2_lc_1 after 50.8 s. The cells that came out were judged by `signoff run build/lclayout_trial.toml --only drc,lvs,lef,abutment` (32.7 s), a temporary copy of `signoff/central.toml` that read the GDS in `build/lclayout/`, LEF views written from them by `views/lef.py` and a `nelo_tap` drawn by `draw.py`. nelo_nand2_1 passed LVS and LEF but failed DRC once on NW.d1, and the abutment rows failed 13 times on the same rule. It is 6 sites wide against 5 for `draw.py`, with pins at x = 1.92, 0.96 and 2.40 um and one contact per source or drain.

The NW.d1 error comes from `lclayout_tech.py`, which applies the larger band margin (0.31 um) to both bands. The 1.10 um NMOS of the NAND2 fills its band, so its Activ ends 10 nm above the band and 0.61 um from the NWell edge, where 0.62 um is required. A run with the NMOS margin (0.30 um) in a scratch copy of the technology file put NMOS Activ 0.62 um from NWell, but that cell was not put through DRC and `lclayout_tech.py` is unchanged.

On nelo_nand2_lc_1 lclayout placed the six devices in three gate columns, which gives 8 sites against 7 for `draw.py`. With the runner's fixed seed (0) its router reported success after 938 of its 1000 PathFinder iterations, but the N1 wire crosses the right-hand column between the two Y contacts, and the NMOS-side Y contact keeps only its 0.26 um square pad. The DRC cleaner then found its minimum-area constraints unsatisfiable, and lclayout's own LVS found the drain of MNL on a net of its own, so `lclayout_run.py` refused the cell. Runs with hash seeds 1 and 2 and address randomisation left on failed as well. `LCLAYOUT_CELLS` in the Makefile therefore leaves nelo_nand2_lc_1 out.

The plain latch nelo_dlhq_1 was drawn three times with the runner's fixed seed, pinned to two cores (`taskset -c 6,7`), and lclayout's own LVS matched each time. Run alone (`layout/lclayout_run.py nelo_dlhq_1`) it gave 30 sites twice, in 57.3 s and 51.4 s of lclayout time. Run by `make lclayout` after the three small cells in the same process it gave 28 sites in 69.9 s, so lclayout's result also depends on what it drew before. A temporary configuration of the same form judged both drawings with `signoff run --only drc,lvs,lef,abutment` (38.6 s and 16.3 s). LVS and LEF passed, and DRC failed three times on NW.d1 in both (the 1.10 um NMOS again, at y = 1.715 um), with 33 and 54 abutment failures on the same rule. The table below compares the 30-site drawing with the drawing of `draw.py`.

| Item | lclayout | draw.py |
|---|---|---|
| Width | 30 sites (28 in `make lclayout`) | 23 sites |
| Gate columns | 10 | 10 |
| Diffusion breaks | 4 in each band | 2, in the NMOS band |
| Contacts per source or drain | one | a full column |
| Pin columns (D, GATE, Q) | x = 0.48 k, off the Metal2 tracks | Metal2 tracks |
| Metal2 | none | four nets, eight Via1 |
| DRC | three NW.d1 errors | clean |

The buffer and the tie cells were tried with `.venv-lclayout/bin/python layout/lclayout_run.py nelo_buf_2 nelo_tiehi nelo_tielo`, pinned to two cores (`taskset -c 6,7`), and no cell took more than a second. lclayout drew both tie cells with its own LVS matching, each 4 sites wide. A scratch configuration of the same form as before, holding the two tie cells, LEF views written from them by `views/lef.py` and a `nelo_tap` drawn by `draw.py`, passed `signoff run --only drc,lvs,lef,abutment` (18 s) and `--only original`. The output pin of each tie cell is a Metal1 wire 0.16 um wide at x = 0.48 um, joined to a gate contact pad at x = 0.96 um, and both lie off the Metal2 tracks, so the tie cells are drawn by `draw.py` as well.

lclayout stopped on nelo_buf_2 after 0.5 s with an assertion that a PMOS diffusion node reserved for VSS was used for X. Runs with hash seeds 1 and 2 stopped in the same way. lclayout draws every device in one piece, and the 3.60 um PMOS of the output stage reaches down to y = 1.13 um, into the NMOS band, whose 1.60 um NMOS reaches up to y = 1.91 um. `lclayout_run.py --fold` splits each device wider than its band into the fingers of `place.py` before lclayout sees it. With it, lclayout drew nelo_buf_2 in 8 sites with its own LVS matching, although its DRC cleaner reported that it could not meet the minimum area. The runner reports such a cell as drawn, because it refuses a cell only on lclayout's LVS. A scratch configuration of the same form, holding the three cells drawn with `--fold` below, judged it with `signoff run --only drc,lvs,lef,abutment` (16 s). LVS and LEF passed, and DRC failed once on M1.d at the A pin, which is a bare 0.26 um contact pad at x = 0.96 um, and the abutment rows failed on the same rule. Both of its pins lie off the Metal2 tracks.

An assertion of the same kind stopped the LECTOR cells at Y = 2 (Section 3), whose 3.60 um LCT PMOS runs into the NMOS band as well. The runs below were pinned to two cores in the same way. With `--fold`, lclayout drew nelo_inv_lc_1 in 8 sites and nelo_nand2_lc_1 in 10, against 7 and 9 for `draw.py`, both with its own LVS matching. In that run nelo_inv_lc_1 was clean in DRC, LVS and LEF, and nelo_nand2_lc_1 failed DRC once on NW.d1 at a 1.10 um NMOS, with 13 abutment failures on that rule. Every pin of both lies off the Metal2 tracks. `make lclayout` does not pass `--fold`, and the table of Section 3 gives the results without it.

lclayout 0.0.18 fails on klayout 0.30 in its notch filling, so its venv (`.venv-lclayout`) holds klayout 0.29.12. It also reads the channel type from the first letter of the model name, so `lclayout_run.py` renames the kit's models to NMOS and PMOS in the netlist it hands over.
