Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and who had
only the specification and the plan. Each finding below was shown with a concrete failing case.
The table gives the fix that the design carries and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A square-law sizer sees no header leakage; a 7 to 10 um header at L = 0.15 um leaks
       5 to 50 uA for eight columns at ff, 105 C against 500 nA.
     - serious
     - Long-channel header sized against leakage; the sizer fits an off-current per um against
       length at ff, 105 C, 1.98 V.
     - leakage row; sizer test of the off-current against ngspice within 20 % at two lengths
   * - 2
     - A wake that gives up the first read misses 8 ns whatever the header does.
     - serious
     - Keepers hold the bitlines high through power-down, so a wake charges only VDDV; the
       first read after any release must be correct.
     - wake bench, release time searched between 2.7 and 7.6 ns, ss at -40 and 105 C
   * - 3
     - A search that sees only the sign truncates, leaving up to a whole step.
     - serious
     - Half unit on TP during calibration, so the search rounds.
     - logic bench (offsets at k + 0.1 and k + 0.9 steps, both signs); trimmed row
   * - 4
     - With a switch tail the pair integrates near 1.1 V of overdrive, so a minimum unit gives
       10 mV.
     - serious
     - Current-limited tail; the step is computed at every corner.
     - trim step at codes 0, +-1, +-8, +-15 at each corner (make trim-steps, results in the
       trim step note; the step is 2.1 to 5.0 mV, outside 2.5 to 3.5 mV at four of five
       conditions); energy row
   * - 5
     - A resolve bench at codes +-15 with a fixed +-50 mV split can read wrong on a good
       circuit and never runs the real case.
     - serious
     - At each code the bench finds the trip split, then applies trip +- 50 mV.
     - resolve bench, codes -15, 0, +15, both data, no figure on a wrong read
   * - 6
     - A metastable target of VDDV/2 leaves the latch pfets off at ss, -40 C.
     - serious
     - Targets from the fitted thresholds; an unreachable target stops the sizer.
     - make size CORNER=ss, which stops on this target with the plan's budgets (sizing flow
       note); sizer test of an unreachable target. The block files keep hand sizes, which no
       balance-point run has checked yet.
   * - 7
     - The kit scales sigma Vt by geometry factors; a plain Pelgrom pair gives 9.5 mV, not 6.
     - serious
     - The sizer uses the kit's mismatch expression.
     - offset row (30 samples, tt); one-pair mismatch run (make pair-mismatch, 4.43 mV against
       4.42 mV predicted, recorded in the input pair mismatch note)
   * - 8
     - A row with samples and no corners runs at tt only.
     - serious
     - The trimmed and drift rows name tt, ss and ff.
     - the signoff report lists three corners for both rows
   * - 9
     - The CPU budget did not follow from its own run times.
     - serious
     - One run a sample, calibration with VOTES = 1, split search inside the run.
     - the whole sign-off run is timed in the README
   * - 10
     - A PD inverter on VDD fed from VDD_AO at 1.62 V leaks at VDD 1.98 V.
     - serious
     - Level shifter in power_gate.
     - leakage row at VDD_AO 1.62 and 1.98 V
   * - 11
     - Leakage read soon after PD rises sees VDDV near VDD and reads 4 times low.
     - serious
     - VDDV and the inner nodes start at 0 V; the figure waits for a steady current.
     - leakage bench
   * - 12
     - Large precharge pfets and uncounted mux selects push the read energy to 465 fJ.
     - moderate
     - Small precharge pfets with keepers; mux selects counted.
     - energy row
   * - 13
     - Calibration before VDDV is up reads the isolated 0; PD during a search leaves half a code.
     - moderate
     - CAL_START is accepted only a fixed count of cycles after PD falls; a search that PD
       interrupts writes nothing.
     - logic bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In power-down the keepers on VDD_AO feed VDDV through the bitline pfets, whose wells sat
       on VDDV, so gated_na reads low and the columns' leakage is counted as always-on current.
     - serious
     - Keepers and precharge run from ungated VDD, and every pfet that touches a bitline has its
       well on VDD; the precharge gate is held off by PDH in power-down. gated_na counts all
       current from VDD less what the keepers pass to the array.
     - leakage bench
   * - 2
     - A wake bench that releases PD after a short power-down finds VDDV still charged.
     - serious
     - Each release starts with VDDV and the gated nodes at 0 V; the bench fails if VDDV is not
       low at release.
     - wake bench
   * - 3
     - PD rising late in a calibration can commit codes made from forced DOUT values.
     - serious
     - PD is synchronised; the search result is copied to the codes only once PD has stayed low
       past the synchroniser's latency after the last sample.
     - logic bench (PD swept in 0.25 ns steps around both edges)
   * - 4
     - DOUT decays with VDDV in power-down and crowbars the receiver.
     - serious
     - DOUT is driven from a set-reset latch on VDD_AO that PD clears, so DOUT is held low while
       PD is high; its delay is part of the resolve row. Data is lost when PD rises.
     - resolve bench; leakage bench, which fails if DOUT rises above 0.1 V in power-down

Review of the first cut
-----------------------

The first cut (the whole circuit at every corner, on the schematic) was read by four reviewers
with no part in it, one each for the leaf blocks, the benches, the trim logic with its flow, and
the sizing flow. They ran short decks at single corners and replayed the benches' searches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Resolve delay at ss, 1.62 V, 105 C is 1.13 ns on the schematic and 1.27 ns with modest
       added parasitics, over 1.2 ns; the locked slow corner is cold only.
     - serious
     - The output chain is two detectors on X and Y and a set-reset latch on VDD_AO with one
       inverter to DOUT; the core was redrawn to take wiring off X, Y, TP and TQ.
     - resolve_delay_hot row (ss, 105 C, 1.2 ns) on the extracted core
   * - 15
     - The DOUT driver's pfets on VDD_AO are gated from VDDV: 3.9 uA a column from VDD_AO while
       awake at split supplies, and a 0.5 ns DOUT pulse at every wake.
     - serious
     - Only nfet gates see the VDDV-level detectors; the latch state lives on VDD_AO, cleared by
       PD. Its pfets are drawn at 0.18 um against leakage (failure note on always-on pfets).
     - awake_always_on row (ff, VDD 1.62 V, VDD_AO 1.98 V); wake bench, which fails if DOUT rises
       before the first read
   * - 16
     - The trim step follows the pair's overdrive, which drifts with temperature, so a code set
       at 25 C is off by up to 5.7 mV cold at the ends of the range.
     - serious
     - Weights by gate length (channel charge against TP and TQ) with a short-length correction
       fitted at tt, ss and ff; the drift row is also run with offsets forced near both ends of
       the trim range.
     - drift_forced bench and row
   * - 17
     - The input pair's channel charge pulls the selected bitlines down by about 195 mV each
       decision, about 30 fJ of precharge.
     - moderate
     - No isolation was built. The precharge energy is 95.89 fJ a read with the latch firing and
       94.63 fJ with SAE held low (tt, schematic, ``make kickback``), so the decision's charge
       costs about 1.3 fJ; the rest is the develop split of four pairs.
     - ``make kickback``; energy row
   * - 18
     - The energy bench prints a figure when the latch never fires, and runs at code 0 only.
     - serious
     - No figure unless every counted read is right; worst of codes -15, 0 and +15.
     - planted fault sae_strap_missing against the energy row (see the pending list while the
       row itself is unmet) and against the typical function row
   * - 19
     - The offset search cannot fail: a stuck DOUT gives plus or minus the range end on every
       sample.
     - serious
     - No figure unless both decisions occurred and the trip lies inside the range.
     - unit tests of the searches with a comparator of known trip and with stuck outputs
   * - 20
     - The wake bench's six release phases miss the worst case.
     - serious
     - Bisection of the release time for the last one at which read 1 is right.
     - wake row; Wake in the bench note
   * - 21
     - The macro bench reads at 70 to 80 mV at tt and ff, with lopsided data, so a dead latch
       still counts most reads right.
     - serious
     - The word-line pulse is found for a 50 mV split at SAE at every corner; alternating data
       on every column; each read judged on a fresh DOUT.
     - function rows; planted fault sae_strap_missing against the typical function row
   * - 22
     - Nothing tests that the drift bench calibrates at 25 C, and no in-deck search has a
       known-answer test.
     - moderate
     - Tests on the deck text and on each search with a comparator of known trip.
     - unit tests (test_searches)
   * - 23
     - Near its trip a latch takes 1.43 ns to DOUT at ss, past what the logic's timing covers,
       and the co-simulation samples DOUT 10 ps after the clock edge.
     - serious
     - A second ignored fire after each code change, and bridge delays that put DOUT at the
       registers' capture time (CLK 915 ps, DOUT 732 ps, from the routed flow at the slow
       corner).
     - trimmed row with the corrected co-simulation; logic testbench case with a late DOUT;
       ``make small-input``
   * - 24
     - The reset test counts unknowns on outputs only; with the request flop's reset deleted
       every test passes.
     - serious
     - The reset test runs on the synthesised gate netlist.
     - reset test; planted fault unreset_request
   * - 25
     - No test sends CAL_START during the two-edge write wait.
     - moderate
     - The request is swept across the write wait.
     - logic bench
   * - 26
     - The always-on figure holds no register leakage and includes the keepers.
     - moderate
     - The leakage bench reports keepers, PD inverters, DOUT drivers, trim drivers and trim_sar
       apart, the last from the synthesised netlist on the kit's standard-cell SPICE, and
       always_on_na is their sum (180.6 / 275.3 nA at VDD_AO 1.62 / 1.98 V, 136.0 / 209.2 nA of
       it trim_sar).
     - leakage bench; leakage_always_on row
   * - 27
     - The sizing flow's checks never see the bitlines; its sizes would need about 615 fJ a
       read.
     - serious
     - Column decks with kickback from 60 fF bitlines and the precharge energy in the flow.
     - ``make size CORNER=ss``, which stops on budgets that cannot be met together (failure note
       on the sizing budget conflict); the block files keep hand sizes (pending)
   * - 28
     - The trim-step window of 2.5 to 3.5 mV at nine conditions is stricter than the rows.
     - serious
     - Step, range and drift targets derived from the rows.
     - ``make size CORNER=ss``
   * - 29
     - The balance-point target cannot be met at ss, -40 C, 1.62 V.
     - serious
     - A dynamic target, the regeneration time constant at the balance point against the time
       left before DOUT is sampled.
     - ``make size CORNER=ss``; ``make small-input``
   * - 30
     - The reset equation leaves out the tail node, and no deck checks the reset with the header
       and decap.
     - moderate
     - Tail node in the reset; a reset deck with the header and decap; a burst-dip budget.
     - ``make size CORNER=ss``
   * - 31
     - The level-1 test of the K fit bypasses the fit that the flow runs, and the fit error is
       never checked.
     - moderate
     - The fit deck takes a model card and a threshold parameter; the flow fails past a stated
       fit error.
     - sizing unit tests

Review of the run latch
-----------------------

Holding the latch off after a wake until SAE has been seen low (a run latch on VDD_AO, cleared by
PD, gating the SAE buffer) added a control inside the column. It was read by one reviewer with
only the specification and the plan, who worked cases through the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - When PD rises while SAE is low, the set path and the clear fight on run, and VDDV decays
       slowly, so the set can outlast the clear.
     - serious
     - The set runs through an nfet gated by the inverse of PD, so PD cuts it.
     - no bench raises PD during a read yet; the leakage and wake benches start in power-down
   * - 2
     - The trim law's short-length correction moves with the corner, so the step changes with
       the code at ss and ff.
     - moderate
     - Shown wrong: the correction fits to 0.033, 0.035 and 0.034 um at tt, ss and ff, and the
       carry step of the drawn core is within its row at every corner.
     - core_carry row
   * - 3
     - The half unit adds about 1.25 units of capacitance to both sides during calibration, so
       the latch calibrates with slightly more load than it reads with.
     - moderate
     - None built. A scheme that swaps a long and a short device on each side would add no
       common load; the residual offset rows are met with the present one.
     - trimmed and drift rows
   * - 4
     - run sets while VDDV is still rising, so the first read after a wake can be wrong.
     - moderate
     - The wake row counts from the release to the first correct read, so a wrong first read
       costs its cycle.
     - wake row
   * - 5
     - The NAND drivers put an RC on each trim bit that could slow the code's arrival.
     - minor
     - None needed: the codes change only between fires, with two fires ignored.
     - core_carry row; logic testbench
   * - 6
     - SAE on the NAND's inner nfet delays saei.
     - minor
     - SAE drives the nfet next to the output.
     - resolve rows
   * - 7
     - A calibration right after power-down could run before VDDV is up.
     - minor
     - Covered by WAKE_CYCLES, which holds CAL_START off after PD falls.
     - logic bench
   * - 8
     - A power-up with PD low leaves run and the output latch in an unknown state.
     - moderate
     - PD must be high while VDD_AO comes up; the README states it and the macro bench starts
       that way.
     - macro bench

Review of the serial chain
--------------------------

The serial access to the codes (TRIM_SHIFT, TRIM_DI, TRIM_DO) defined a new control of the logic.
Its definition was read by one reviewer with only the specification, the plan and the logic's
note, who worked sequences through it edge by edge and confirmed the first two in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CAL_DONE falls only after the first shift edge, so a memory that registers it at that
       edge still reads, and the read fires on codes that have already moved (column 0 from +15
       to -15).
     - moderate
     - TRIM_SHIFT is registered first, and CAL_DONE falls at the edge that registers it, one
       edge before the first code moves. TRIM_DI is registered too, so a loop from TRIM_DO straight
       back to TRIM_DI no longer keeps the codes, and a read that must keep them sends the stream
       back in as a load.
     - logic testbench, a read at every edge of a shift and at the first shift edge
   * - 2
     - A load that starts one or two edges after RST_N rises loses its first shifts while the
       reset synchroniser still holds the registers, and CAL_DONE never rises or column 0 keeps
       the wrong sign.
     - moderate
     - The first edge that can register TRIM_SHIFT is r+3 (r+4 when RST_N rises close to an
       edge), so a controller holds TRIM_SHIFT low for three edges after RST_N rises.
     - logic testbench, loads registered at r+1 to r+4
   * - 3
     - TRIM_SHIFT reached every code register unregistered, the worst setup path of the block,
       with its window given only in the flow's frame. A late edge at some registers would leave
       codes off by one bit with no sign on CAL_DONE.
     - moderate
     - TRIM_SHIFT and TRIM_DI are registered once each, and their setup and hold at the CLK pin
       are given for the slow and fast corners.
     - flow bench (input path slack +1.635 ns at slow); pin setup and hold at ss and ff in the
       Trim logic note
   * - 4
     - With VDD off, nothing stated the level or state of RST_N, CLK, TRIM_SHIFT and TRIM_DI,
       and a falling RST_N or a shift edge would lose the retained codes.
     - moderate
     - The datasheet and the logic note state that these inputs are on VDD_AO and must be held
       (RST_N high, TRIM_SHIFT low, CLK quiet) while VDD is off.
     - datasheet, Power-down and wake

Found in the datasheet runs
---------------------------

These came out of the characterisation runs behind the datasheet and runs against its statements,
not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the latest release phase at which read 1 still comes out right (ss, 1.62 V, -40 C,
       release 6.43 ns in a 5 ns cycle), VDDV rises through the run latch's set threshold just
       before SAE rises. The set is cut short, and at 1.62 V and -40 C the run latch's inverters
       have both devices below threshold at their midpoint, so run takes about 2 ns to finish
       rising. It then opens the SAE NAND while SAE is high, the column fires late in read 1, and
       DOUT of that read changes 0.2 to 0.5 ns after SAE falls.
     - moderate
     - None made. Reads that fire before the wake time carry no data, and the first correct read
       (read 2) is right and inside its window. The datasheet says so under Power-down and wake.
       A gate that freezes run while SAE is high would narrow the window but not close it, since
       a frozen level near the NAND's threshold still fires late.
     - wake row (7.31 ns); ``make wake-waveform`` shows it on DOUT6
   * - 2
     - The drawn core's trip point at code 0 is +4.6 mV at tt with no mismatch (+4.1 to +4.5 mV
       at ss and ff), against +0.37 mV on the schematic, from the couplings of saei, TP and TQ to
       X and Y that Matching in the layout note lists. The mean of the 30 untrimmed samples is
       +5.2 mV.
     - minor
     - None made. The trim takes it out at 25 C, it costs 4.6 mV of the +40 mV trim range at tt,
       and the residual and drift rows are met on the extracted core.
     - offset row (sigma about the mean); trimmed, drift and drift_forced rows
   * - 3
     - The wake bench with slow transistors and nominal passives stopped with "DOUT crossing not
       measured" when a read crossed its level within the last time step of its window.
     - minor
     - The bench takes the end of the window as that read's valid time, an upper bound.
     - crossings note (7.27 ns)
   * - 4
     - CAL's half unit shrinks toward code +15 and grows toward -15, because the common unit of
       the pair is weighed against a side that the code has already loaded. At ff the held-code
       deck gives 1.86 mV at code 0, 0.44 mV at +14 and 2.64 mV at -12, so the search rounds
       less well near the ends of the range.
     - minor
     - None made. The worst residual that the search can leave there is the larger of CAL's
       shift and the step less it, 2.7 mV at ff, within the specification's 4 mV. The model
       predicts the trend and the logic testbench runs on its tables.
     - model bench; drift_forced row; logic testbench
   * - 5
     - The model's trim law balanced the side capacitances alone. Its transfer sat 25 to 35 %
       above the transistors of the same extracted core (code +15 at 47.6 mV against 38.3 mV at
       tt, ``make trim-transfer``), and its CAL shift at ff was 3.75 mV at code -12 against 2.64 mV.
     - moderate
     - The law now balances the charges that each side removes from TP and X, as the model's own
       integration equation has it. The model then sits 4 to 10 % below the transistors at code
       +15 and within 0.2 mV of them on CAL's shift at ff.
     - ``make trim-transfer``; model bench; model tests
   * - 6
     - Every SEL low through a calibration leaves SL and SLB floating, and failed the residual
       row at tt.
     - moderate
     - The documents require exactly one SEL high during the search and name the residual rows'
       pair.
     - datasheet, Calibration; no bench
