.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the design reviews and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. First review of the plan
===========================

The plan was given, with the requirements alone, to reviewers who had no part
in it. Each finding below came with a failing case, mostly from small
pre-layout ngspice decks with the kit's cornerMOShv models, and the plan was
fixed before any cell was drawn. The last column names the test or run that
covers the finding, or the row of ``signoff/pending`` that holds it until its
part is built.

The findings on ordinary operation are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - O1
     - Iso-LCT defined on a fan-out-4 chain of the cell itself has no
       solution. Against a fixed load the one Iso-LCT inverter found met
       delay but leaked 1.41 times its twin, so the delay and leakage rows
       could never both pass.
     - high
     - Iso-LCT delay taken against four plain-twin inputs at 0.2 ns input
       slew. The library's LECTOR cells are Y-LCT; Iso-LCT is drawn for the
       inverter and NAND2 only.
     - ``make sizing`` and its report, *Sizing study of the LECTOR cells*
       (Y sweep and Iso-LCT search on drawn and extracted cells), which
       gave ``nelo_inv_lci_1`` and ``nelo_nand2_lci_1``; ``signoff run
       signoff/central.toml``, rows iso_delay_tt (bench ``delay``) and
       leak_ratio (bench ``leakage``), each bound to its own cells
   * - O2
     - One Liberty file per corner holding every cell fails the central
       stage once a cell outside it exists.
     - high
     - The characteriser also writes a Liberty set per stage under
       ``build/lib/STAGE/``.
     - ``signoff run signoff/central.toml``, check liberty item
       ``listed``, which reads ``build/lib/central/`` at tt and ss; with
       the six cells of the library stage drawn, ``make central`` writes
       that set from the central cells' records alone
   * - O3
     - klayout-pex netlists of tapless cells hold NWell and substrate as
       nets on no supply.
     - medium
     - The study ties every bulk by terminal and fails on an untied bulk.
     - part not built yet: ``study/leakage``
   * - O4
     - A logic cell at a row end has P+ Activ too close to the NWell and
       pSD edges (NW.c1, pSD.c).
     - medium
     - ``nelo_tap`` is the end cap. Its NWell spans the whole cell and
       overhangs it by 0.31 um, and every logic cell's pSD overhangs its
       side edges by 0.07 um.
     - ``signoff run signoff/central.toml``, check drc, which places each
       row cell between two ``nelo_tap`` cells; the routed block is
       ``block/central``
   * - O5
     - Sequential cells were judged together with buffers, ties and fill.
     - medium
     - Three sign-off stages: central cells, sequential cells, whole library.
     - central stage in CI; ``stage/sequential``, ``stage/nelo``

The findings on limits, errors and mode changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - A tighter abstol made a latch state fail gmin and source stepping.
       ngspice fell back to a transient operating point, printed 452 pA
       against a true 235 pA and exited 0.
     - high
     - Default abstol and gmin. A log with failed stepping, a transient
       operating point or no convergence fails the run.
     - ``tests/test_char_spice.py`` (each failing log line), and
       ``tests/test_char_sim.py``, which runs a real operating point that
       falls back to a transient one and must fail, and holds the LECTOR
       inverter's leakage with A high against a gear transient run out to
       20 ms at tt and ss
   * - L2
     - A LECTOR internal node settles as 1/t, so a 1 us gap read the LECTOR
       inverter at 133 times its twin instead of 0.77 times.
     - high
     - Leakage per pattern from a DC operating point with the stored states
       set by ``.nodeset``.
     - part not built yet: ``study/demo_leakage``
   * - L3
     - The NAND-NAND clock mux gave a false clock pulse when S fell with
       both clocks high (70 ps plain and 204 ps LECTOR at tt).
     - high
     - Consensus term or overlapping selects, and any remaining condition
       stated in Liberty and the datasheet.
     - part not built yet: ``cell/nelo_clkmux2_lc_1``
   * - L4
     - Floating wells inflated pre-layout leakage up to 130 times with the
       outputs still at the rails.
     - high
     - As O3.
     - part not built yet: ``study/leakage``
   * - L5
     - The slowest LECTOR settling is at fs, -40 C, which no row ran.
     - medium
     - The study covers fs and sf at -40 C and 125 C.
     - part not built yet: ``study/leakage``

The findings on budgets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - B1
     - With every width scaled 4.8 times the Y = 2 inverter met delay but
       leaked 1.49 times its twin at tt and 8.2 times at ss.
     - high
     - As O1. The Iso-LCT row binds at tt only.
     - as O1; the sizing report lists every variant at tt and ss, and the
       Iso-LCT cells leak 2.06 and 2.43 times their twins at tt
   * - B2
     - About 4,300 simulations per corner came to about 55 minutes on two
       cores for three corners.
     - high
     - Two corners in CI, one grid point per deck, one thread per ngspice
       run, secant search for constraints, grid set from a measured timing
       record.
     - the characterisation report from ``make char report``, run on
       four cores with both latches. The latch searches took 11.9 runs
       each, and with 3 x 3 latch arcs and 2 x 2 constraints the library
       comes to 37.8 minutes on four cores, over the 22 minute share
       (``budget/char_share``)
   * - B3
     - One demonstrator set of 500 patterns with 10 ms gaps took about 16
       minutes.
     - high
     - DC operating point per pattern. CI runs one set of 50.
     - part not built yet: ``study/demo_leakage``
   * - B4
     - On 12 tracks the tracks next to the rails break M1.b and M1.e, and
       the gap between the Activ bands seemed to hold one gate contact per
       column, where a LECTOR stage needs two of different nets.
     - medium
     - No pin on tracks 1 and 11. The gap holds two contact rows (lower
       at y = 1.62 um, upper at 2.10 um). An LCT contact may sit on a
       poly tab 0.40 um beside its gate, so N1 and N2 cross on Metal1 and
       poly alone. The plain inverter is 3 sites wide and the LECTOR
       inverter 5.
     - ``signoff run signoff/central.toml``, checks drc, lvs and abutment
       on ``nelo_inv_lc_1`` and ``nelo_nand2_lc_1``, which the router of
       ``layout/draw.py`` draws in those widths with Metal1 only;
       ``tests/test_draw.py``, pins on Metal2 tracks within tracks 2 to 10
       for every cell

2. Second review of the plan
============================

One further case was raised by reading the plan and the specification. It
was run as a pre-layout bench (``study/prelayout/latch_open_edge.py``) with
both latch forms, plain and LECTOR, at tt (3.3 V, 25 C) and ss (3.0 V,
125 C), each with 10 fF on Q and 0.2 ns input edges.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - With D and the stored state both high, the opening edge of GATE
       pulls R_N = NAND(S_N, GATE) low before S_N falls. In the bench R_N
       fell to 1.06 V and stayed below VDD/2 for 263 ps in the LECTOR latch
       at tt, and Q dipped by 150 mV (18 mV in the plain latch). Q never
       crossed VDD/2, so the stored value held, but a constant output
       moves at every opening edge. No high pulse appeared with a stored 0.
     - medium
     - R_N = NAND(D_N, GATE) in every latch of this form. The same bench
       then moved Q by at most 2.6 mV. With this form S_N and R_N can both
       be low for one inverter delay when D changes while GATE is high,
       which the latch's setup arc must cover.
     - ``cells/nelo_dlhq_1.cdl`` and ``cells/nelo_dlhq_lc_1.cdl`` take
       R_N from D_N, held to the layout by lvs. The bench
       ``signoff/benches/open_edge.sp`` (row open_edge of
       ``signoff/central.toml``, at most the static-level limit of 50 mV)
       opens both latches with D equal to either stored value, GATE edges
       of 0.03 and 3 ns, and gave at most 21.0 mV at tt and 19.7 mV at ss
       in ``signoff run signoff/central.toml`` on the commit that added it,
       an undershoot of the plain latch with a stored 0 (4.3 mV for the
       LECTOR latch). ``char/open_edge.py`` runs it at fs and -40 C
       (20.7 mV, ``tests/test_open_edge.py``), because signoff binds every
       check to a corner (``tool/open_edge_fs``). ``cell/nelo_dllrq_lc_1``
       carries the rule

3. Review of the central cells after the template
=================================================

Before the NAND2, sizing, latch, central-block and leakage-study work the
updated plan was given to one reviewer who had no part in it. Each finding
came with a failing case from ngspice or Yosys runs on the drawn and
extracted inverters. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - klayout-pex writes device lines without ``pre_layout``, so the kit's
       default of 1 applies. The plain inverter with A high leaked 197.5 fA
       on the netlist of ``signoff extract`` and 404.2 fA on the klayout-pex
       one.
     - high
     - The study writes ``pre_layout=0`` on every device line and fails on
       a line without it.
     - part not built yet: ``study/leakage``, ``study/liberty_leakage``
   * - N2
     - Yosys with a Liberty file of only the central functions aborts in
       ABC, or maps only onto the plain twins.
     - high
     - The central block stays structural. The demonstrator synthesises its
       LECTOR and plain copies as separate modules with the other set
       marked ``dont_use``.
     - the buffer gives ABC a third function, and ``flow/synth.tcl`` maps
       the block nelo_ctrl with every ``lc`` and ``lci`` cell marked
       ``dont_use`` (``tests/test_flow_synth.py``), with the LECTOR cells
       placed by hand; the demonstrator's two copies are not built yet:
       ``block/demo``
   * - N3
     - Several latches in one deck, held by ``.nodeset``, came out inverted
       after a gmin stepping that the log reported as completed.
     - high
     - Every storage node is compared with the intended state after each
       leakage operating point, one cell and one state a deck.
     - ``char/sequential.py`` runs one latch and one stored state a deck.
       The state is first solved with Q_INT and QN_INT held by sources,
       then released with every inner net set by ``.nodeset`` from that
       solution, and after the operating point Q_INT, QN_INT and Q are
       compared with the state and a mismatch fails the run.
       ``tests/test_char_sequential.py`` runs the six-latch deck
       (``tests/cases/char_six_latches.sp``): its log is clean, latch 2
       holds the wrong value with Q on a rail and latches 1 and 3 sit
       between the rails, and only the state check refuses them. With
       nodesets from the end of a writing transient, as first planned, the
       check refused nelo_dlhq_lc_1 in the temperature run at -40 C and
       again at 85 C, both with clean logs, so the held solution replaced
       the transient, and a test holds both states
   * - N4
     - Tying only the PMOS bulk terminal to VDD left the klayout-pex well
       net on capacitors alone, and the fallback printed 375 nA for a
       95.6 fA inverter.
     - medium
     - The study renames the well and substrate nets to VDD and VSS.
     - part not built yet: ``study/leakage``
   * - N5
     - A LECTOR output edge replaced by a straight ramp of the same slew
       made the next stage's delay up to 17 % short.
     - medium
     - A two-stage bench compares the Liberty stage delay with ngspice, and
       an input waveform or a stated derate keeps the error within 5 %.
     - ``views/twostage.py``, run by ``make`` and reported in Section 4 of
       the characterisation report. With the Y = 2 cells the error after a
       LECTOR output within max_capacitance is -6.3 % to +8.5 % at tt and
       ss, and the per-cell derates stated in the LECTOR datasheets leave
       every case within 5 % except two rising nelo_nand2_lc_1 cases at ss
       (+5.3 % and -5.4 %), which the bench lists by corner and pin
       (``bench/two_stage_lc_rise``). ``tests/test_views_twostage.py``
       holds the listed set equal to the failing set and checks the bench
       against a ``.meas`` deck. Open fanout outputs and the 0.12 pF load
       stay outside 5 %: ``bench/two_stage_open_fanout``,
       ``bench/two_stage_max_load``

The same review measured negative hold times on pre-layout latches and a
capture that fails as a step. ``char/search.py`` searches a bracket that
reaches negative offsets and treats capture as pass or fail
(``tests/test_char_search.py`` finds a known crossing from brackets in both
orders and refuses a bracket without a sign change and a failed run). On
the extracted nelo_dlhq_lc_1 at tt the hold is -334 ps for a rising D and
-534 ps for a falling D at 0.03 ns slews, and signoff's arcs check found the
latch working at each setup and hold and disturbed 30 % short of it.
``tests/test_char_sequential.py`` holds the plain latch's setup for a rising
D in the tt Liberty against a 5 ps scan in a second deck, within 10 ps.

4. Review of the Y rule over temperature and the library stage
===============================================================

Measured leakage over temperature showed the Y = 3 cells losing their
saving above 80 C to 95 C at tt, so a rule for the library's Y, the
specification row leak_ratio_hot, a four-core CI budget and the buffer,
tie and filler stage were added to the plan and given to one reviewer who
had no part in them. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - OpenROAD's ``repair_design`` swaps a LECTOR cell for its twin or
       for the Iso-LCT cell to mend slews, so a block no longer holds every
       cell it was given.
     - high
     - Every OpenROAD run sets ``set_dont_use`` on the ``lc`` and ``lci``
       cells and ``set_dont_touch`` on instances placed by hand.
     - ``flow/route.tcl`` sets ``set_dont_use`` on the ``lc`` and ``lci``
       cells and ``set_dont_touch`` on the instances that
       ``flow/netlist_check.py`` finds placed by hand in the RTL, before
       ``repair_design``. After routing, ``flow/netlist_check.py routed``
       fails the build of nelo_ctrl when the DEF lacks an ``lc`` or
       ``lci`` instance of the netlist or holds it on another master
       (``tests/test_flow_netlist.py``, one instance missing and one
       swapped to its twin). ``signoff run signoff/nelo.toml`` passed
       routed on nelo_ctrl, which keeps its five ``lc`` and ``lci``
       instances. In a run with a 0.3 ns slew limit, outside the build,
       the resizer put plain cells in place of four LECTOR instances
       without these settings, and with them it stopped in RSZ-3006 at
       net match. The central block is structural and runs no resizer.
   * - T2
     - Copying leak_ratio_hot while the LECTOR cells are at Y = 3 makes
       the central stage print 1.034 at 85 C with no pending row.
     - high
     - The lock copy lands with the pending row and its measured value,
       and the row goes with the redraw.
     - commit a426235 copied the row with ``central:spec:leak_ratio_hot``
       pending at 1.0338; ``bash .ci/run`` on a clean clone of it, pinned
       to four cores, ended SIGNOFF OPEN with that row open in 414 s. On
       the commit that redrew the cells at Y = 2 the row is gone and
       ``signoff run signoff/central.toml`` passes leak_ratio_hot at
       0.961 (85 C)
   * - T3
     - The Iso-LCT search stopped just inside 5 %, and a later generator
       change moved ``nelo_nand2_lci_1`` to 1.0505.
     - medium
     - Generator changes come before the study run, the search aims at
       1.03, and a test holds a digest of each library cell's GDS.
     - the generator fixes landed in commit 218fc9d, and ``make sizing``
       ran both base cells once on that clean commit; the Iso search
       aims at 1.03 (``tests/test_sizing_choose.py``, target just past
       3 %); ``tests/test_gds_digest.py`` holds each cell's digest, and
       the LECTOR latch was drawn with no generator change, so every other
       digest holds; iso_delay_tt on the final layout is 1.027
   * - T4
     - With the library stage, a later cell's build error would abort CI
       before the central verdict, and fillers in the central block would
       tie it to a later stage.
     - medium
     - CI builds and signs off stage by stage, and the central block keeps
       ``nelo_tap`` as its fill.
     - ``.ci/run`` runs ``make central``, which builds the central cells,
       their Liberty set, views and the central block from central files
       alone, and then ``signoff run signoff/central.toml``, before
       ``make`` builds anything of the library stage. In the CI log of a
       clean clone of commit ecca946, which added the library stage, the
       line SIGNOFF OPEN central comes before the first drawing of
       ``nelo_buf_2``. The central
       block reads the central cells' LEF alone and keeps ``nelo_tap`` as
       its fill through ``flow/pack.tcl``, and the fillers close the rows
       of nelo_ctrl.
   * - T5
     - The characterisation estimate of 203 CPU minutes is 51 minutes on
       four cores against a 25 minute share, and the two-stage bench ran
       on a fixed two workers.
     - high
     - Sequential grids of 3 x 3 arcs and 2 x 2 constraints, every pool
       sized from the CPU affinity, shares that sum to 56 minutes.
     - ``char/spice.py`` ``worker_count`` sizes the pools of the
       characteriser, the two-stage bench and the temperature run from
       ``os.sched_getaffinity`` (``tests/test_char_workers.py``), and
       ``make sizing`` splits ``nproc`` between its two runs. The
       characterisation report, run on four cores with both latches
       characterised (660 s of wall time for the central cells), estimates
       37.8 minutes for the library with that grid and the measured 11.9
       runs per search, over the 22 minute share (``budget/char_share``).
       CI on a clean clone took 686 s on four cores and 1123 s on two,
       with the library stage (commit ecca946) 832 s on four cores, with
       the levels bench and the held latch states (commit 5156f2e) 1688 s,
       and with the arc step that follows the output edge (commit 52d616e)
       1817 s, of which the central characterisation took 668 s

5. Review of the sequential and clocking cells
==============================================

Before the reset latch, clock gate and clock mux pairs, the sequential stage
and the static-level bench, their plan was given to one reviewer who had no
part in it and who read the plan, the project and the source of ``signoff``.
The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - U1
     - A sequential stage of the six new cells and the tap includes the
       rows iso_delay_tt, leak_ratio and leak_ratio_hot, whose decks
       instantiate none of its cells, which ``signoff`` refuses. One levels
       deck that names cells of all three stages fails the central stage,
       and a VOH drop of tens of microvolts is doubted as a figure printed
       in volts.
     - high
     - The sequential stage lists the central cells too. Each stage has a
       levels deck of its own, built from per-cell include files, with
       ``as_printed`` for both figures. The latch pairs join the leakage
       deck through states written and held in a gear transient.
     - Levels: ``signoff/benches/levels_central.sp`` and
       ``levels_nelo.sp`` include only the files under
       ``signoff/benches/levels/`` of their configuration's logic cells
       (``tests/test_levels.py`` holds each deck's cells equal to its
       configuration's), with ``as_printed`` on voh_drop_mv and vol_mv.
       Both stages passed voh_drop and vol at ss at -40 and 125 C.
       ``char/levels.py``, the bench's post script, fails a run on an
       output that moves by more than 1 mV per microsecond (a case at 0.99
       and 1.01 mV per microsecond), on an output off its state (a write
       cut short) and on a missing or garbled read, and a hand estimate
       from the PMOS on-resistance and NMOS off current of nelo_inv_1 holds
       its VOH drop at ss and 125 C within 10 %. Latch leakage:
       ``signoff/benches/leakage.sp`` writes and holds the six states of
       both latches for 5 s, and ``tests/test_leakage_bench.py`` holds
       every held state within 2 % of the per-state operating point of
       ``char/temperature.py`` at tt at -40 and 85 C, so the row
       ``tool/leakage_latch`` and its stand-in test are gone. A hold of
       20 ms left the LECTOR latch up to 44 % high at -40 C. The
       sequential stage itself is not built yet: ``stage/sequential``
   * - U2
     - GCLK of the LECTOR demonstrator copy drives eight latch GATE pins,
       about 87 fF before wire against a max_capacitance of about
       0.054 pF, and ``repair_design`` cannot buffer a clock net.
     - high
     - One ``nelo_buf_2`` placed by hand on GCLK in each copy.
     - part not built yet: ``block/demo``
   * - U3
     - With the latches' half-swing criterion the clock gate's hold sits
       where a GCLK runt reaches 1.65 V, which opens the latches behind
       it.
     - high
     - Setup and hold of the clock gate searched on GCLK itself, and a
       glitch bench at the Liberty values at tt, ss and fs at -40 C.
     - part not built yet: ``cell/nelo_lgcp_lc_1``
   * - U4
     - With 21 row cells in one configuration, the check abutment leaves
       403 junctions out in every CI run.
     - medium
     - Every pair of row cells meets in a configuration of at most 15 row
       cells, with two configurations run with ``--only abutment``.
     - part not built yet: ``stage/sequential``

6. Defects found in the built library
=====================================

Defects found in the built views after the reviews are listed in the table
below, each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - No.
     - Defect
     - Cover
   * - D1
     - Latch Q transitions at 3 ns and 0.002 pF were 7 to 10 % long, because
       the arc step followed the input ramp alone.
     - The step follows the output edge too. ``tests/test_latch_fine_step.py``
       holds eight latch arcs at 1 ps.
   * - D2
     - Datasheets and README bounded the two-stage derate up to
       max_capacitance, but only fo4 and max_capacitance were run, and
       lighter loads err beyond 5 % after it.
     - The words name the two loads, and ``tests/test_datasheet.py`` reads
       them.
