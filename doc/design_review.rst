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
     - gmdc on the extracted cell at tt, ss_cold and ff_hot in its own configuration, at codes
       4 and 7, in CI, and at the crossings outside CI; hd3 with 5 samples, in CI.
   * - R2
     - During wake-up the output settles to 200 mV differential. If G2 leaves its linear range
       there, the last percent settles slowly and READY comes first.
     - critical
     - Pair 1 of G2 stays linear at 200 mV (gmdc prints the incremental G there as g200_rel).
       SETTLE is set from the slowest corner's settling.
     - wake at every corner at codes 0 and 7, in CI; gmdc g200_rel.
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
     - seqbench at HOLD 0, 8 and 31 and with HOLD changing after capture, and with the
       real-number model of the filter at HOLD 0, 8 and 31. The wake deck at HOLD = 0 and 25 at
       tt, ss_cold, ss_hot and ff_cold, outside CI (datasheet, run D6). function at HOLD = 0 is
       not run.
   * - R5
     - Pairs at L = 0.5 um give an input offset near 17 mV, which pushes G2 past its range at the
       HD3 peak in some samples.
     - major
     - Both pairs at L = 2 um.
     - hd3 at every corner with 5 samples, printing Y's DC offset, in CI; ``make mismatch40``
       (40 samples at tt, ss_cold and ff_hot), run outside CI and recorded in the design
       notes.
   * - R6
     - With high passives the top code does not reach the cutoff, because a step in R moves G by
       less than the same step.
     - minor
     - Taps placed from the simulated cutoff of every code.
     - trim prints the cutoff of all eight codes at 27 C. At ss, code 7 now reaches the target
       at 27 C, but ff with low passives stays 7.5% above it at code 0, and at 125 C the top
       codes compress (design notes, Cutoff; trim at every crossing, run outside CI).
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
     - C_X of 4 pF and C_Y of 8 pF; each sink split into a large fixed part and a small CMC
       part.
     - noise at every corner (stretch row, printed): 303 to 637 uV in the sign-off run on
       commit e726f4f. The case holds; the CMC parts of the sinks give most of it at tt (design notes). Listed as
       pending.
   * - R9
     - A bias core at another inversion level than pair 1 adds about 2% of cutoff drift over
       temperature.
     - minor
     - Core at the current density of pair 1.
     - trim at the crossings, run outside CI: at tt and code 3 the cutoff moves +9.85% and
       -15.7% from 27 C at 1.8 V, far above the 2% feared (design notes, Cutoff). Not fixed;
       seven attempts are recorded there.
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
   * - R10
     - At ff, -40 C, 1.98 V and code 1 the core carries 3.34 uA against a BIAS_OK threshold of
       3.50 uA set by long PMOS devices, so BIAS_OK never rises and READY never comes.
     - critical
     - BIAS_OK compares an IU copy of the core's NMOS side with half an IU copy of its PMOS
       side, so the threshold is half the core's own current at every code and corner.
     - The corner ff_cold (ff, -40 C, 1.98 V, passives low) in the sign-off configuration:
       startup there at codes 0 and 1 (project row bias_startup_low_codes; the bench fails when
       BIAS_OK does not rise), and wake at codes 0 and 7. Wake at code 1 is not in CI,
       since code 0 carries less current; it was run outside CI at ff_cold and recorded in
       the design notes.
   * - R11
     - At ss, 125 C, 1.62 V, passives high and code 7 the trimmed cutoff is 1.23 MHz, because
       tail 1 leaves saturation. G moves -19% from 27 to 125 C at tt and the top trim codes
       compress.
     - critical
     - Pairs and core units widened by 1.1 for tail headroom; the bias lines rebuilt (R13).
       The drift budget does not close with this transconductor (design notes, Cutoff).
     - trim at every crossing, run outside CI and recorded in the design notes; the corners
       ss_hot and ff_cold in the sign-off configuration. The cutoff rows stay in the pending
       list with their best figures and attempts.
   * - R12
     - At ss_cold the clamps' transmission gates have 191 kOhm a side against 1/G of 12.5 kOhm,
       so they do not hold X and Y at VCM and the wake row measures free settling.
     - major
     - nfet_01v8_lvt clamps, 36/0.25, body on VCM.
     - wake prints X's differential voltage just before CLAMP falls; project row clamp_hold
       at every corner, in CI.
   * - R13
     - The cascode lines follow I times R, so the output resistance falls to a DC gain of 36
       to 38 at ss 125 C and ff_hot, code 7.
     - major
     - VCN and VCP from cascode replicas on triode devices whose gates are the lines.
     - gmdc prints every cascode's and source's VDS - VDSAT and G/go at codes 0 and 7, at tt,
       ss_cold and ff_hot in CI (the transconductor's configuration) and at the crossings
       outside CI. No row holds these figures. At code 7 and 125 C tail 1 still leaves
       saturation (42 mV below VDSAT at ss_hot), and at ss, 125 C, 1.62 V with low passives
       the fold sources too (design notes, Cutoff); not fixed.
   * - R14
     - Input-referred offset near 13 mV a transconductor puts a 3-sigma part of the CM row
       near 37 mV against 30 mV.
     - major
     - Sinks split into a large fixed part and a small CMC part; VBP made from a copy of VBN,
       so the fold sources and the sinks follow one chain.
     - cmout with 10 samples at every corner in CI; ``make mismatch40`` outside CI, recorded
       in the design notes.
   * - R15
     - The direct operating point fails at tt and ss_cold; the benches run on ngspice's
       transient fallback.
     - major
     - Cause in the bias cell (design notes, Whole circuit): the core's p cascodes looped
       through the NMOS side, VBP and VBN came from opposite sides of the core, and (most
       likely) the core crossed the start-up comparator's switching point along gmin and
       source stepping.
       The first two are fixed there. The third is not: KLU, the sparse solver for cmloop,
       and hd3 started from power-down get every bench's operating point directly, but the
       whole filter's operating point at ss_cold stays sensitive to the solver. Every bench
       turns the fallback off.
     - Every bench at every corner in CI; the trim command fails on a fallback in its own
       logs; grids of the direct operating point of every deck of a sign-off run, run outside
       CI and recorded in the design notes. Partly open (design notes, Whole circuit).
   * - R16
     - Mutations that the tests did not catch: the READY margin's sign, the settling band's
       default, and the trim search's 27 C and 1.8 V override.
     - medium
     - Tests at the command line of post.py, trim.py and measure.py.
     - The tests themselves (``make pytest``). Each mutation, applied to a clone of commit
       56b53a6, fails them: the flipped READY margin and the 20% band fail
       test_wake_command (2 cases each), and the deleted override fails
       test_search_at_27c_and_1v8_then_the_corner and four test_transient_fallback_fails cases.
   * - R17
     - The cancellation holds at tt only (a3/a1 -0.52 /V^2 at ss_cold), no run in CI reports
       a3, and the sizes do not meet the square-law condition with no reason given.
     - minor
     - β2 chosen at ss_cold; the sizing is written against the condition with the measured
       residual (design notes, Transconductor).
     - gmdc in the transconductor's own configuration at every corner, on the extraction,
       printing a3 (stretch row gm_a3).
   * - R18
     - pd lists idda_ua in as_printed, so a reversed current sensor would pass.
     - minor
     - The deck measures the current and fails on a value that is not positive; as_printed
       stays because 0.3 nA at tt would otherwise read as a missing prefix.
     - pd at every corner, in CI.
   * - R19
     - The whole-circuit benches run code 4 at every corner, not the code that the corner's
       process picks.
     - minor
     - wake and function run at codes 0 and 7.
     - wake and function at every corner, in CI.
