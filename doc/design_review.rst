Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it from the kit's model cards. A second reading of the
architecture and the specification added cases S1 and S2. A review of the first cut, run at the
crossings of process, supply, temperature and passives, added R10 to R19, and a run of the
landed filter from a fresh clone at the corners and crossings added R20 to R25. The second
revision of the architecture, which adds the tuning loop, was reviewed in the same way before
it was built and gave T1 to T4. Each case below held for the design as it was then. The last
column names the test or run that covers it now, or says plainly that nothing covers it yet.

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
       the bias core current. BIAS_OK rises far below 1.62 V, so EN must rise once VDDA and
       VCCD are within their operating range; tied high through a slow ramp, READY can rise
       before the output has settled.
     - seqbench case with EN high from time zero and BIAS_OK late; startup after a slow ramp,
       which checks the core current only. No bench checks the output at READY through a
       supply ramp.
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
     - wake runs at codes 0 and 7. function ran at codes 4, 0 and 7, and since the tuning loop
       runs at the code that the trim search picks for the corner's process, as a part is
       trimmed.
     - wake and function at every corner, in CI.
   * - R20
     - The trimmed cutoff missed at three of the five corners (1.501 MHz at ss_hot, 2.299 MHz at
       ss_cold, 2.414 MHz at ff_cold), because G·R moves +6.8% and -11.6% from 27 C at tt: the
       constant-gm cell holds one device's gm, not gm1 - gm2 of two pairs at different densities.
     - critical
     - The tuning loop (stillwake_tune) holds G·R_D = 1 with a master input stage, and the trim
       moves to R_D. The cutoff row is met at tt, ss_cold, ff_hot and ff_cold (run F3). ss_hot
       stays at 1.360 MHz and is listed in signoff/pending, because the loop runs out of range
       there (R21).
     - cutoff and cutoff_light_load at the five corners, in CI. Trim at the crossings with the
       loop, outside CI, is recorded in the design notes.
   * - R21
     - Tail 1 leaves saturation at the top codes and at 125 C, G stops rising with the current,
       and G/go falls to 12 to 128. With the loop, ss_hot needs about 84 uS.
     - critical
     - Not fixed here. The headroom at slow and hot, which does not grow with VDDA, is the next
       revision's work. Until then the loop stops at the end of its range at ss_hot, and the
       cutoff and range rows print the shortfall.
     - gmdc, biased by the tuning loop, prints the tail margins at the five corners in CI. No
       DC gain row exists yet.
   * - R22
     - Start-up after a slow supply ramp takes 5.35 us at ss, 125 C, 1.62 V with low passives,
       against 1 us.
     - major
     - Not fixed. The crossing stays listed in signoff/pending with its figure.
     - ``make crossings`` outside CI, last run before the loop (commit b0620e6). Nothing runs it
       in CI.
   * - R23
     - At the same crossing X sits 22.8 mV from VCM without mismatch, so a 3-sigma part could
       pass 30 mV.
     - major
     - Not fixed. Listed in signoff/pending.
     - Nothing yet. A cmout run with samples at that crossing is not recorded.
   * - R24
     - The transconductor's input-referred offset is 13 to 19 mV sigma, too much for a copy of
       the whole cell to serve as the loop's master.
     - minor
     - The master copies only the input stage and is chopped (T1). The datasheet gives the
       output offset.
     - ``make mismatch40`` (commit e34eb4f) for the filter, and ``make tune-mismatch40`` for the
       master, recorded in the design notes.
   * - R25
     - HOLD of 26 and more puts the settling past 2.5 us at ss_hot.
     - minor
     - The datasheet's HOLD range is given for the settling row as well as for READY.
     - Nothing yet. A wake run at HOLD = 25 and 31 at ss_hot is not recorded.
   * - T1
     - ΔV = IREF·R_D is 50 to 85 mV, while the master's pairs alone have about 5.5 mV sigma of
       offset, so an unchopped master would put 6 to 11% sigma on G.
     - critical
     - The master is chopped at CLK/8: its input taps, its drain currents at the fold nodes and
       its mirror swap every half-period, and a sample-and-hold passes C_T's voltage on in the
       middle of each half. Without mismatch the running chopper leaves a systematic shift of
       the feed of 1.8% (ff_cold) to 7.1% (ss_cold, run F3), and with 40 mismatch samples at tt
       13.9% sigma, four samples keeping almost the whole offset (run T5), against the 1%
       budget. The chopper does not yet do what T1 asks; the residual is listed in
       signoff/pending, and its cause is not analysed.
     - tuneloop prints the offset that chopping cancels and the chopped residual at every
       corner, in CI. ``make tune-mismatch40`` runs it with 40 samples at tt, ss_cold and
       ff_hot, outside CI: run T5 in the design notes, where ss_cold was stopped after 22
       samples, 17 of which found no operating point.
   * - T2
     - With G fixed by the loop, wider pairs lower Vov as 1/w and cost gm_hd3 at ss_cold, and
       ss_hot needs tail 1 75 to 85 mV below VDSAT.
     - critical
     - No pair was widened. The tails, the deep n-well and r and β2 are the headroom
       revision's work, so the HD3 stretch row misses at one ss_cold sample (-41.05 dBc, run
       F3), and the transconductor alone, biased by the loop, gives -36.1 dBc at ss_cold and
       code 4 against -40 dBc (gm_hd3, run G3). Both are listed in signoff/pending.
     - gmdc biased by the loop at the five corners prints the tail margins, G/go and gm_hd3, in
       CI. hd3 runs at every corner with 5 samples, in CI.
   * - T3
     - With the core's resistor fixed, x would span -0.45 to +0.85 and the crossover would move
       2.8 to 4.6 times over the corners.
     - major
     - TRIM picks taps on R_D and on the core's string, and the steering pair's tail is a copy
       of IU, so the correction is multiplicative. At the trimmed code x lies between -0.32 and
       0 at the four corners other than ss_hot, though codes far from the trimmed one can take
       it to an end of its range (+0.67 at ff_hot and code 4). The crossover spans 0.40 to
       0.73 MHz at those four corners (1.8:1 against 1.5:1, run F7), and the loop does not
       settle to 2% by READY at HOLD = 4. Both are
       written down in the design notes, and the settling row is listed in signoff/pending.
     - tuneloop at every corner with FC high and low (tune_phase_margin), and the wake run's
       tune_settle row at HOLD = 4, in CI.
   * - T4
     - At ss_hot the loop asks for about 1.9 times the tt current, where G/go is 51 to 88, so Q
       takes 4 to 5% off the cutoff.
     - major
     - Not fixed here. It is part of the headroom revision.
     - gmdc prints G/go at the five corners, and the cutoff row at ss_hot, in CI.
   * - T5
     - At ff_cold, code 4, FC low, double injection gives 40.4 deg of tuning-loop margin; the
       series source alone read 49.1.
     - minor
     - Double injection in tuneloop; VBN's diode three tail units: 51.2 deg (F7).
     - tuneloop, in CI.
