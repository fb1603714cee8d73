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
     - wake bench, releases at 0, 0.3, 1, 1.8, 2.7 and 4 ns, ss at -40 and 105 C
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
       trim step note; the step is 2.4 to 4.8 mV, outside 2.5 to 3.5 mV at four of five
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
     - The DOUT driver is a NOR of PD, qb and yd on VDD_AO, so DOUT is held low while PD is high;
       its delay is part of the resolve row. Data is lost when PD rises.
     - resolve bench; leakage bench, which fails if DOUT rises above 0.1 V in power-down
