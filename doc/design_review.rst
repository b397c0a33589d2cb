Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it from the kit's model cards. A second reading of the
architecture and the specification added cases S1 and S2. A review of the first cut, run at the
crossings of process, supply, temperature and passives, added R10 to R19. Each case below held
for the design as it was then. The last column names the test or run that covers it now, or
says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold and code 4 the constant-gm bias holds gm, so both overdrives fall to about 0.7 of
       their tt values. Pair 2 then steers fully below the 150 mV peak of the HD3 row.
     - critical
     - Pairs sized for ss_cold: Vov1 about 0.25 V at tt, pair 2 chosen on the gmdc sweep for
       cancellation with margin, tails with a Vdsat under 0.08 V.
     - gmdc at tt, ss_cold and ff_hot at codes 4 and 7, run outside CI and recorded in the
       design notes; hd3 at every corner with 5 samples, in CI.
   * - R2
     - During wake-up the output settles to 200 mV differential. If G2 leaves its linear range
       there, the last percent settles slowly and READY comes first.
     - critical
     - Pair 1 of G2 stays linear at 200 mV (gmdc prints the incremental G there as g200_rel).
       SETTLE is set from the slowest corner's settling.
     - wake at every corner at code 4, run to 6.5 us, in CI; wake at ss_cold with its chosen
       code 7, run outside CI and recorded in the design notes; gmdc g200_rel.
   * - R3
     - Supplies ramp with EN tied high. With EN alone as reset the sequencer starts in any state,
       and READY can be high with the clamps open.
     - major
     - Reset is EN and BIAS_OK, released through two flops. BIAS_OK comes from a detector on
       the bias core current.
     - seqbench case with EN high from time zero and BIAS_OK late; startup after a slow ramp.
   * - R4
     - HOLD = 0 lets FC fall while the bias lines are half charged. A HOLD bus that changes at
       the release edge can be captured as neither value.
     - major
     - FC falls no earlier than max(HOLD, 4) cycles after the release; HOLD is captured once.
     - seqbench at HOLD 0, 8 and 31 and with HOLD changing after capture. wake and function at
       HOLD = 0 are not run yet.
   * - R5
     - Pairs at L = 0.5 um give an input offset near 17 mV, which pushes G2 past its range at the
       HD3 peak in some samples.
     - major
     - Both pairs at L = 2 um.
     - hd3 at every corner with 5 samples, printing Y's DC offset. The 40-sample run is not
       done yet.
   * - R6
     - With high passives the top code does not reach the cutoff, because a step in R moves G by
       less than the same step.
     - minor
     - Taps placed from the simulated cutoff of every code.
     - trim prints the cutoff of all eight codes at 27 C. The top codes are compressed (design
       notes), and at ss code 7 stays 6% short of the target at 27 C. The crossings ss at 125 C
       and ff at -40 C are not run yet.
   * - R7
     - C_Y drawn as twice C_X's MIM leaves C_Y short by the load and the parasitics, and Q near
       0.70.
     - minor
     - MIM values chosen so that the totals keep C_Y = 2 C_X.
     - trim prints Q at each code and at the corner.
   * - R8
     - The excess noise factor of pairs, fold sources and sinks puts the noise above the
       150 uVrms stretch row.
     - minor
     - C_X of 4 pF and C_Y of 8 pF. The fold sources and sinks are not yet degenerated.
     - noise at every corner (stretch row, printed): 391 to 831 uV. The case holds; the
       sinks' flicker noise gives 83% of it at tt (design notes). Listed as pending.
   * - R9
     - A bias core at another inversion level than pair 1 adds about 2% of cutoff drift over
       temperature.
     - minor
     - Core at the current density of pair 1.
     - The trim bench's deck at tt and code 4, run by hand at -40, 27 and 125 C, shows a drift
       of +9.7% and -19%, far above the 2% feared, from tail 1 leaving saturation at 125 C
       (design notes). Not fixed; two attempts are recorded there.
   * - S1
     - A lighter output load than the 0.5 pF the trim code was chosen with raises the cutoff.
       With no load the cutoff rises about 6.6% by calculation, past 2.24 MHz for a part
       trimmed near the top of its step.
     - major
     - The output load is specified as 0.4 to 0.5 pF per side, wiring included, not as a
       maximum. The trim bench runs the chosen code at both ends and prints f3db_mhz for each.
     - trim at every corner, both loads, judged by the cutoff row and by the project's own
       row cutoff_light_load. The trim bench's deck at tt and code 4 with the loads removed,
       run outside CI before the first sign-off run (its commit was not recorded), gave
       2.143 MHz against 2.021 MHz at 0.5 pF (+6.0%), so the case held for the first
       architecture.
   * - S2
     - Nothing puts the extracted transconductor into the filter's HD3 run, so the HD3 row would
       pass on schematics whatever the layout does.
     - major
     - The HD3 row is judged on the filter with the extracted stillwake_gm in all four places,
       with mismatch on: the cell's entry in the sign-off configuration names its layout.
     - hd3 at every corner with 5 samples, in CI, on the C-only extraction of the drawn cell.
       Without build/layout/stillwake_gm.gds every bench that holds the cell gives no value
       (seen with ``signoff sim signoff/stillwake.toml cmloop --corner tt`` on commit
       1bfc2d1 with the GDS moved away), so the rows fail.
