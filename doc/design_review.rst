Design review
=============

The findings R1 to R9 come from the document Design review of the architecture (section Findings), R10 to R12 from its section Third review of the cells, and R13 to R17 from its section Fourth review of the cells. Its three passes looked for faults in ordinary operation, in limits and mode changes, and in budgets before any design work, and R9 came from a review of the first cells. A second review of the plan and the specification added the cases S1 and S2 below. Each finding has a row here with the case that failed, its severity, the fix and what now covers it. A row whose part is not built yet says so and names its row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_1v71_85 on a ramp of LSB/4 a cycle, 1 um long units let the front end lag vin by 10.6 ns to 32 ns, and the ROM read the OR of every code seen during evaluate, so 12 to 17 samples failed a limit of 0.
     - High, binding row clocked_ramp
     - A thermometer latch closes at the rising edge of clk. A clocked code error is a code that no input of the period ending at the sampling edge would give, so the front end must resolve within 10 ns. The unit size is chosen by a study of lag, current, matching and INL.
     - The lag column of ``make study`` (``doc/unit_study.md``, run at 2687178 in the kit's mode): the chosen unit, W = 2 um, L = 0.42 um with a minimum second stage, lags 9.9 ns at ss_1v71_85 in the extracted bounding comparator (16, 1) with the gain-stage inverters, a ratio its table does not use. On the extracted bank the table's own comparators lag at most 6.69 ns there (frontend_lag, ``doc/thermo_latch.md``), which leaves 3.3 ns of the period for the latch. The clocked bench runs the extracted converter on twenty ramps at 100 MS/s, and the row clocked_ramp reads no error in 1,300 samples at ss_1v71_85, with a slowest crossing of 7.1 ns (``.ci/run`` at b13050c; ``doc/tiq_flash4.md``, Clocked ramp at 100 MS/s).
   * - R2
     - W = 4 um, L = 0.25 um lags 2.6 ns to 4.4 ns but draws 1.28 mA at tt_1v89_85 for 160 first-stage units before mismatch scaling. W = 1 um, L = 1 um draws 31 uA but fails R1.
     - High, binding rows clocked_ramp and supply_current
     - ``make study`` reports lag, current, Monte Carlo yield and worst INL for each candidate unit, and the chosen unit is recorded with that run.
     - ``make study`` (``doc/unit_study.md``, run at 2687178) over 8 units and 2 second stages. The chosen unit's bank of 238 units draws 1.45 mA at tt_1v89_85 as a DC mean over T1 to T15, against 2.03 mA for W = 2 um, L = 0.35 um, and ``designs/tiq_flash4.toml`` names that run. The supply bench reads 1.436 mA for the whole converter at tt_1v89_85, of the 2 mA of supply_current (``.ci/run`` at b13050c; ``doc/tiq_flash4.md``, Supply current).
   * - R3
     - The (16, 1) comparator drawn as dummy, P1, dummy with shared strips put a dummy on P1's drain strip. Tied to vdd it shorted the output, and left on the output it added an off pfet that the schematic lacks.
     - High, every comparator with a single-unit device
     - Every device is a whole number of two-gate units (source, gate, drain, gate, source), so each row starts and ends on a source strip at its rail, which the end dummies share.
     - LVS of the 15 comparators in ``signoff run signoff/tiq_flash4.toml``, among them tiq_comp_n1p15 with a single nfet unit (44 devices and 4 ports match) and tiq_comp_n12p2 with two pfet units (40 devices). LVS of tiq_bank matches 656 devices and 18 ports (``.ci/run`` at b13050c). ``tests/test_netlist.py`` holds the dummies on their rails and ``tests/test_comparator.py`` compares the drawn gate count with the netlist. ``make check`` (``addunit/checks/centroid.py``) reads from every GDS that each of the 60 rows ends on a dummy at both ends, with its gate and both sides on the row's rail.
   * - R4
     - At ss_1v71_m40 the front end lags 64 ns to 167 ns, 0.2 LSB to 0.52 LSB at 1/32 LSB a cycle, and the lag differs between comparators, so a rising ramp alone misread DNL by up to 0.25 LSB and INL by up to 0.28 LSB.
     - High, binding rows at two corners
     - A rising and a falling ramp from T1 − 2 LSB to T15 + 2 LSB, with T(k) the mean of the two transitions, and a cross-check against the DC thresholds at tt_1v80_27 and ss_1v71_m40.
     - The ramp bench takes T(k) as the mean of the rising and the falling transition at every locked corner, in a window around each level rather than over the whole range (R10). In ``.ci/run`` at b13050c its levels lie within 0.009 LSB of the DC thresholds of ``benches/thresholds.sp`` at every corner, and within 0.007 LSB at tt_1v80_27, with a hysteresis of up to 0.32 LSB at ss_1v71_m40 (``doc/tiq_flash4.md``, Static transfer on the slow ramp).
   * - R5
     - At ff_1v89_85 precharge began on the capturing edge and d fell 0.21 ns later, so a capture flop clocked one buffer late read 0000, a valid code.
     - High, silent failure in use
     - Four flip-flops capture the ROM at the falling edge and precharge follows a delayed copy of that edge. Benches read d mid-period, and the datasheet gives t_cq.
     - Built (``doc/gray_rom.md``): the flip-flops close 0.29 ns to 0.44 ns after the falling edge (rom_timing on the sources of b13050c), and the codes bench's own rows hold t_cq (at most 3.0 ns, 0.743 ns at ss_1v71_m40) and precharge_gap (at least 0.2 ns from the flip-flops' own clock edge to a bit line rising past 0.1 VDD, 0.721 ns at ff_1v89_85) at every corner, with d read at the user's rising edge (``.ci/run`` at b13050c). The datasheet is not written yet: ``addunit:view:datasheet``.
   * - R6
     - At tt, AR = 0.225 V and LSB = 15.0 mV. The pairs nearest Vref(14) within 16 units miss it by 0.13 LSB, so no table met "within 0.1 LSB", and the square-law seed cannot go below Vtn.
     - Medium, first step of the flow
     - Vmin and the LSB are fitted as free parameters, and a table is accepted when the fitted series has DNL and INL below 0.1 LSB at tt. The equation pass only seeds the search.
     - ``tests/test_sizing.py`` (the document's 100 mV LSB from its 1.5 V range, the acceptance just below and above 0.1 LSB, the series' smallest LSB, the seed's diagonal tie-break). ``make sizing`` at 2687178 (``doc/sizing.md``): the seed puts (16, 1) on the lowest five references, 47 tables meet the fitted acceptance, and the kept one, after its scaling for matching, has a worst DNL of −0.077 LSB and INL of +0.092 LSB at tt. A plain DC sweep of the 15 extracted comparators (``bench bank_dc``) puts every threshold in the table's 0.1 mV step (0.008 LSB).
   * - R7
     - The gate pitch is L + 2 × licon.11 + licon.1, and licon.11, poly.8 and difftap.8 to difftap.11 are missing from the reduced deck ``sky130A_mr.drc``.
     - Medium, DRC rows
     - Every rule value a primitive uses is named in ``addunit/layers.py`` with the kit's rule name and taken from the full deck ``sky130A.lydrc``, and the one rule that Magic holds tighter (licon.5c) is named from Magic's tech file.
     - ``tests/test_layers.py`` reads each value back from ``sky130A.lydrc`` and from ``sky130A.tech``, and ``tests/test_comparator.py`` checks the drawn pitch of every row against the hand figure at its own L. DRC in ``signoff run signoff/tiq_flash4.toml`` (KLayout and Magic's full rules) passes on all 15 comparator cells and on tiq_bank (``.ci/run`` at b13050c).
   * - R8
     - With both ramp directions the simulation work was about 105 CPU minutes, over 52 minutes on two cores before build and tests.
     - Medium, every landing
     - The simulation work of one signoff run stays under 90 CPU minutes and the ramp under 1.5 CPU minutes a direction. CI prints its wall time and the CPU minutes of the signoff run, and a two-core run is timed whenever a bench changes.
     - ``.ci/run`` prints both figures. After R10 and R13 the budget is the architecture's (Budgets): 100 CPU minutes for a signoff run in a two-core CI on the project's host, and 7 for the ramp at a corner, both directions. This design was timed on a host about 2.3 times slower (the architecture's Budgets, Hosts differ): ``.ci/run`` on a clean clone at 521ccdd on two cores spent 160.6 CPU minutes in the signoff run and 391 s a corner in the ramp, and the ramp deck at sf_1v71_m40 took 478 CPU s alone (``doc/tiq_flash4.md``, Run cost).
   * - R9
     - Review of the first cells: at ss_1v71_85 on a ramp of 0.42 mV/ns, the extracted tiq_comp_n16p1 (W = 3 um, L = 0.35 um, single-unit second stage) with the two gain-stage inverters lags 9.8 ns, against 7.0 ns as a schematic, which leaves nothing of the 10 ns for the latch's set-up time.
     - High, binding row clocked_ramp
     - The unit study judges the lag on extracted comparators, and the second stage's size is one of its levers.
     - ``make study`` at 2687178 (``doc/unit_study.md``): the same cell lags 9.9 ns rising and 10.0 ns falling there (at most 2% above the review's figure), and the minimum second stage cuts the lag by 29% to 38% at L = 0.42 um and shorter. The chosen cells use it. On the extracted bank the largest lag at ss_1v71_85 is 6.69 ns, and the clocked bench with its phase sweep reads no error there (``doc/tiq_flash4.md``, Clocked ramp at 100 MS/s).

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The five extracted blocks joined cost about 1.4 CPU seconds a clock cycle at tt, so a ramp at 1/32 LSB a cycle over the whole range, about 580 cycles a direction, costs about 27 CPU minutes a corner and 245 for the nine.
     - High, every landing from the top cell on
     - The ramp is slow only in a window around each DC level found by a pre-pass, and fast between windows, within 7 CPU minutes a corner. The thresholds bench sweeps coarse, then fine near each crossing. The k7 entry on spec:dnl is release-only.
     - The thresholds bench sweeps 20 mV, then 2 mV over the span of the transitions, then 0.5 mV and 0.1 mV only over the step that holds each transition, and a run costs between a fifth and a quarter of the three-pass sweep's (``doc/front_end.md``, Run cost). The top cell is drawn and signed off as a cell. The ramp bench finds the levels on two triangles with clk low, then crosses a window of four steps at 1/32 LSB a period where each rising and each falling transition is predicted, in one clocked transient (R14), and the rows missing_codes, monotonic, dnl and inl run on it at the nine corners in every signoff run. ``benches/ramp_full.sp`` crosses the whole range in one window each way outside CI, and on the sources of b13050c the windowed levels lie within 0.016 LSB of it at tt_1v80_27. The k7 entry on spec:dnl (``k7_pfet_halved_ramp``) is release-only. No release run was made for this design; the ramp on a patched copy of b13050c fails dnl at eight corners, and at sf_1v71_m40 its record repeats a time point at ten digits and is refused (``doc/tiq_flash4.md``, Static transfer on the slow ramp).
   * - R11
     - With t(k) 1 fs from the set-up boundary the latch resolves in about 0.3 ns, well before the ROM's foot turns on, so the word-line runs of the latch_timing bench pass both the clean design and the planted plain reader on l8.
     - Low, case S2
     - The single reader of each latch node is held by the netlist test, which the fault entry runs. The word-line runs stay as the proof that the evaluate instant lies past the latch's resolution at every corner.
     - The ``wordline_from_latch_node`` fault entry runs ``tests/test_onehot_gen.py`` on the patched copy and is caught by ``test_latch_node_has_one_reader_the_skewed_inverter``. The undecided_wordlines row runs at every corner (``doc/thermo_latch.md``). The bench's own miss stays listed as ``addunit:miss:wordline_from_latch_node``.
   * - R12
     - The sizing, study and capacitance decks ran ngspice outside the kit's compatibility mode. At ss_1v71_85 a DC sweep of the extracted bank and gain stage put T7 at 0.72401 V without the mode and at 0.72539 V with it, 0.093 LSB apart.
     - Medium, every figure at the ss corners
     - One set of start-up lines in ``addunit/spice.py``, which ``spice.run`` writes into every run folder and which the ``.op`` search uses through it. The sizing and the unit study were run again in the mode.
     - ``tests/test_spice.py``: a deck run through ``spice.run`` finds the lines in its folder's start-up file and ngspice reports ``ngbehavior`` as hsa; the lines equal those of a start-up file taken from a signoff run folder. ``tests/test_op_search.py``: every ``.op`` point starts with the same lines. ``make threshold-dc`` (``doc/front_end.md``): T7 at ss_1v71_85 through the sizing's runner lies 0.02 mV from the thresholds bench. On this bank the same deck without the start-up file gives the same T7 to 0.1 uV, so that comparison no longer tells the two runners apart, and the tests above hold the lines. ``make sizing`` and ``make study`` run in the mode (``doc/sizing.md``, ``doc/unit_study.md``).

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The plan allowed 80 minutes of CI on two cores, against the specification's 60. A two-core CI on a clean clone at 4fd0afb took 58.9 minutes with no clocked bench yet, with 112.1 CPU minutes in the signoff run, of which the ramp took 71 and the latch benches 25.5.
     - High, every landing from the clocked bench on
     - CI ends within 60 minutes on two cores, so one signoff run stays under 100 CPU minutes with a budget for each bench. The ramp keeps its step of 1/32 LSB and loses clocked cycles. latch_timing and undecided share one bisection.
     - On the project's host, ``.ci/run`` at c889c05 on two cores took 2,519 s, with the signoff run at 2,401 s and 79.1 CPU minutes, for the former comparators. This design was timed on a host about 2.3 times slower on the ramp deck (the architecture's Budgets, Hosts differ), where ``.ci/run`` on a clean clone at 521ccdd on two cores with an empty HOME took 5,066 s, over the 60 minutes, with the signoff run at 4,890 s and 160.6 CPU minutes. Summed over their run folders, the ramp took 3,516 s, latch_timing with the word-line runs 1,153 s, the 99 thresholds runs 1,835 s (mc_dnl runs at three tt corners), supply at most 145 s and codes at most 28 s a corner, and the clocked bench's twenty ramps 1,972 CPU s. A run of the project's own CI on b09a3d0 took 1,827 s with several simulations at once (190.5 CPU minutes in 1,707 s), and no two-core run on the project's host was made for this design (``doc/tiq_flash4.md``, Run cost). The ramp keeps its step of 1/32 LSB with 151 clocked periods a corner.
   * - R14
     - One-sided ramp windows lose the slowest transition at ss_1v71_m40: one settle cycle after a move of about 1.1 LSB leaves the comparator behind its input, and the transition lands past a short window.
     - High, four binding rows at ss_1v71_m40
     - Each direction's window is placed where the pre-pass predicts its transition and holds the pre-pass's error and one step on either side, after a run-up of at least the corner's largest lag.
     - The fine pre-pass runs at the ramp's own slope and places each rising and falling crossing within 1/64 LSB. Each window stands at its predicted transition with one step of error and one step on either side, after a run-up of three times the corner's largest lag with clk held low. In ``.ci/run`` at b13050c every transition is read at the middle sample of its window at every corner, 0.062 LSB inside it (``doc/tiq_flash4.md``, Where the transitions lie). The crossings of tk on the windows were measured on the comparators of cd3578e, where a run-up of one lag left them up to 1.03 steps late at ss_1v71_m40 and three lags −0.10 to +0.21 steps; they have not been measured for this design. The own row ramp_window_margin asks for 0.05 LSB at every corner, and ``tests/test_ramp.py`` puts a transition half a step inside and outside each end of a rising and of a falling window.
   * - R15
     - The clocked bench as one run of twenty ramps would hold two cores' queue at its end and pass signoff's 30 minutes for one run under load.
     - Medium, the clocked bench
     - The twenty ramps run side by side as one-thread ngspice runs from one command bench.
     - ``python -m addunit.checks.clocked_run`` runs the DC levels and then the twenty ramps, each in its own folder, one fewer at once than the cores it may use, since signoff counts the command as one of its runs, and the bench's time-out is 30 minutes. In ``.ci/run`` at b13050c on four cores of the slower host the twenty ramps at ss_1v71_85 took 2,323 CPU s, three at once, 116 CPU s a ramp (``doc/tiq_flash4.md``, Run cost).
   * - R16
     - undecided ran 198 transients a corner, and latch_timing bisected the same boundary again on the same netlist, clock and stimulus. Recounted, one signoff run came to 105 to 108 CPU minutes.
     - High, the 60-minute limit
     - latch_timing and undecided share one bisection from latch_timing's bracket down to 1 fs, and the word-line runs follow it.
     - ``benches/latch_timing.sp`` bisects once for each latch and edge, from 2^21 fs to 1 fs (23 trials in place of 13 and 22), then runs clk to w and the eleven offsets, and one post entry prints the figures of both. The row undecided_wordlines reads ``latch_timing.wordline_errors``. Each run starts its edges 100 ps in and applies the edge on its grid of 10 fs. In ``.ci/run`` at 7486466 the boundaries equal those of the two benches at 4fd0afb to the femtosecond at all nine corners, set-up and hold lie within 0.994 ps and clk to w within 0.02 ps, and the error counts agree exactly; the nine corners took 829 s against 1,530 s for the two benches (``doc/thermo_latch.md``).
   * - R17
     - A level placed 0.03 LSB high in the clocked bench's pre-pass lets a comparator with 11.0 ns of lag and set-up give no error on rising crossings.
     - Low, the clocked bench
     - The clocked deck takes its levels from a DC sweep of the extracted bank and gain stage, within 0.01 LSB.
     - The command runs ``benches/thresholds.sp`` on the extracted bank and gain stage and reads the levels with the thresholds bench's reader, so at ss_1v71_85 its LSB, 13.771 mV, is the thresholds bench's (``.ci/run`` at b13050c). There the slowest crossing on the clocked ramps, 7.1 ns, lies 0.41 ns above frontend_lag's largest lag plus the latch's set-up time, 6.69 ns + 0.004 ns (``doc/tiq_flash4.md``, Budget at ss_1v71_85).
   * - R23
     - mc_dnl at tt_1v71_m40: 17 of 30.
     - High, row mc_dnl
     - Scaling judged against each tt corner's own LSB; unit 2/0.42 um.
     - mc_dnl at the three tt corners: 30 of 30 each (``.ci/run`` at b13050c; ``doc/front_end.md``).

Notes on R7
-----------

The full deck's own header sets ``FEOL = false``, so a plain run of ``sky130A.lydrc`` skips the well, diffusion, poly and contact rules. The layer-map test proves names and values, not that a run applies them. Sign-off runs KLayout's reduced deck with its front-end rules switched on, and Magic's full rules, which hold licon.11, poly.8 and the well clearances.

Reading the deck for the test showed two oddities of the kit's deck that do not change a value we use. The helper of m2.5 measures ``width(0.2 + 1.dbu)``, the size of a via2 rather than a via1, and the helper of m1.5 selects contacts by ``poly.enclosing(m1, ...)``, so it seldom fires. Magic's full rules cover both enclosures.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule for the part when it is built
     - State
   * - S1
     - The clocked ramp starts at T1 − 2 LSB and rises 1 LSB in four clocks, so it crosses T1 at one fixed clock phase, 80 ns after its start. With sampling edges at 85 ns and 95 ns, a T1 lag just under 15 ns still reads 1 at 95 ns and gives no error. Started 4.9 ns later, the same lag fails. T15 is locked the same way.
     - The clocked bench repeats the ramp with its start shifted against clk in 1 ns steps over one period, including shifts that put the T1 and T15 crossings just before a sampling edge, and sums the errors of all shifts.
     - Built (``doc/tiq_flash4.md``, Clocked ramp at 100 MS/s). The clocked bench runs each ramp at ten start phases 1 ns apart, and at phase 0 the input crosses T1 and T15 0.1 ns before a sampling edge. The planted fault ``clocked_slow_end`` gives comparator 1 a lag of 11.16 ns rising and 11.83 ns falling at ss_1v71_85, and the clocked bench on a patched copy of b13050c reads 4 code errors there on the row clocked_ramp, from phases 0 and 9. No release run was made for this design.
   * - S2
     - With vin held near T(8), l8 can sit near the latch's balance point when clk rises. A NAND2 with its other input high switches above an inverter of like devices, so both NAND2 outputs can stay high and neither w(7) nor w(8) fires. No bit line discharges and the flip-flops capture 0000, an error of 7 or 8 counts, most likely at ss_1v71_m40, where regeneration is slowest. The ramps cross each threshold once each way and can miss it.
     - Each latch output drives an inverter whose threshold is skewed clear of the latch's balance point, and both neighbouring word lines are derived from that inverter, so an undecided latch still selects one of them. A bench holds vin at each threshold across the sampling edge.
     - Built (``doc/thermo_latch.md``). Each latch node's one reader is an inverter skewed low, 136 mV to 277 mV below the latch's balance point over the nine corners, and both word lines beside a latch take its output. ``benches/latch_timing.sp`` puts t(k) at the set-up boundary of latches 1, 8 and 15 and at offsets down to 1 fs, and reads the word lines when the extracted ROM's foot turns on and at the falling clk edge. The own row undecided_wordlines, clean lines of count k − 1 or k at both instants, is met at every corner (``.ci/run`` at b13050c). Read 1 ns after the rising edge in place of the foot's rise, 55 of the 1,188 instants fail on the same cells, from latches resolving on that instant. The planted plain inverter ``wordline_from_latch_node`` is caught by the netlist test of the single reader, not by the bench (``addunit:miss:wordline_from_latch_node``).

Both cases were first worked through on the plan's definitions and hold for the plan. Both have since been simulated on the extracted cells.
