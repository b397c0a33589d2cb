Design notes
============

Each entry is a failure met while building and closing the design, with its cause and the
fix, or with the attempts made so far where it is still open. The cutoff section gives the
budget and the cutoff at the crossings of the specification's ranges, and the last section
records the other runs made outside CI.

Transconductor
--------------

Some nfet_01v8_lvt sizes stop ngspice
   A pair 2 of W = 6 um in three fingers at L = 2 um stopped the run with "Pclm = -0.37 is not
   positive" from the kit's lvt bin 12, and so did W = 4 um in two fingers at L = 1 um. The
   binned model has parameter holes at some finger widths. The pairs use widths that were checked
   to load (4 um and 2.4 um in two fingers at L = 2 um), and a sweep that can't load a size now
   reports it as a failure rather than reusing the last result.

Hand runs without the kit's ngspice settings
   Early gmdc sweeps run with plain ngspice gave G = 75 uS and HD3 = -56 dBc for the chosen sizes,
   and the same netlist under signoff gave 80 uS and -94 dBc. The kit's models need
   ``ngbehavior=hsa``, which signoff sets in its own runs. Every run outside CI now goes through
   ``signoff sim``, and the trim command writes the same settings into its run folder.


Tail 1 out of saturation at hot and at the top codes
   The constant-gm bias raises both overdrives at 125 C, and on a 0.9 V input common mode tail
   1 was left with about 0.1 V. At tt and code 7 it worked at 0.067 V of VDS, so G fell 19%
   from 27 to 125 C at code 4 and the top trim codes compressed. Both pairs and the core's
   unit devices were widened by 1.1 (pair 1 4.4/2, pair 2 2.64/2, core units 1.254/2), which
   lowers VGS at the same current and gives the tails about 20 mV more. gmdc on commit a9b2c5a
   gives tail 1 0.139 V at code 4 and 0.083 V at code 7 at tt. A wider step costs the
   cancellation at ss_cold: with a factor of 1.25 and pair 2 at 1.05 of its width, gmdc gave
   -40.7 dBc at ss_cold and code 4, and with 1.5 -33 dBc, so 1.1 was kept.

Sizing against the cancellation condition
   In square law the cubic terms of the two pairs cancel when (β1/β2)^(3/2) = (I1/I2)^(1/2).
   The cell has β1/β2 = 4.4/2.64 = 1.67 and I1/I2 = 100/30 = 3.33, so the left side is 2.15
   and the right side 1.83: in square law pair 1's cubic term would be 18% larger than pair
   2's. β2 was chosen on a gmdc sweep at ss_cold, the corner with the lowest overdrives,
   where pair 2 steers first, and kept in proportion when both pairs were widened by 1.1.
   The residual at tt is small, so the real pairs depart from square law in that direction
   (mobility reduction at pair 1's higher overdrive would do it); we have not separated the
   causes. The residual a3/a1
   of the drawn cell (``signoff run signoff/stillwake_gm.toml`` on commit b0620e6, extracted,
   code 4) is -0.047 /V^2 at tt, -0.675 at ss_cold and +0.269 at ff_hot, that is HD3 of
   -72.4, -43.9 and -55.7 dBc at the 150 mV peak of one transconductor, against the
   specification's -40 dBc for the filter.

Common-mode feedback
--------------------

Output common mode 71 mV high
   With the sensed drains mirrored 1:1 onto the CMC diode, X and Y sat 71 mV above VCM at tt.
   The tails work at 0.12 V of VDS against 0.6 V in the bias diode, and the fold sources at
   0.33 V against 1.17 V, so the branch currents miss their nominal ratio by several percent,
   and the loop's transconductance (about 50 uS a side) turns that into tens of millivolts.
   The sensed current is now mirrored four times over with 45 uA taken away by a VBN source, the
   sense pairs are wider (W/L 6), and the sinks have eight fingers against six in the CMC diode.
   The error fell to about 12 mV at tt without mismatch. These runs were made outside CI while
   the first cut was built, and their commits were not recorded.

X loop phase margin of 32 degrees
   The higher loop gain put the X loop's unity gain near 41 MHz, close to the poles at the CMC
   gates (six sinks at L = 1 um) and at the sensing diode with its 4x mirror. The sinks, the CMC
   diode and the PMOS mirror moved to L = 0.5 um, which raised the margin above 50 degrees. The
   shorter PMOS mirror matches less well, which costs a few millivolts of common-mode spread.
   The cmloop runs behind these figures were made outside CI on the first cut, and their
   commits were not recorded.

Output common mode 30 mV from VCM at ff_hot
   In the first sign-off run the worst mismatch sample at ff_hot put X 30.1 mV above VCM,
   against the specification's 30 mV. Without mismatch X and Y sat 6.8 mV (tt), 7.8 mV
   (ss_cold) and 13.2 mV (ff_hot) above VCM. MFX, which takes the fixed current away from
   the fourfold mirror, works at 0.76 V of VDS while the VBN diode works at 0.24 V, so it
   took away 9.6 units at tt and 9.3 at ff_hot instead of nine, and the CMC diode was short
   of current. MFX is now 8.4 units (W = 84 um). Without mismatch the error is then 0.1 mV
   (tt), 2.1 mV (ss_cold) and 4.9 mV (ff_hot), from operating points of the filter at code 4
   run outside CI (the commit was not recorded); the worst mismatch sample in the first
   sign-off run (commit 23dfdd5) gave 21.2 mV at ff_hot. MFX was later set to 98/1 in ten
   fingers with the sink split (see below).


Phase margin of 46 degrees after the sink split
   Splitting each sink into a fixed part on VBN and a small part on CMC (see Noise) left the
   CMFB's diode MND, at 1.5/0.5, much larger than the part it mirrors onto, and the X loop's
   margin fell to 46 degrees at tt. MND now matches the CMC part of the sinks (2.25/0.5 in
   three fingers) and MFX takes the fixed share (98/1 in ten fingers). cmloop on commit
   5ea72d6 gives 62.6 degrees at tt (unity gain 38 MHz), 63.4 at ss_cold, 63.9 at ff_hot and
   59.8 at ff_cold.

Common-mode error with mismatch near the limit
   With 10 mismatch samples (cmout on commit ab1a15d) the worst common-mode error was 24.7 mV
   at tt (sigma 9.1 mV) and 30.4 mV at ff_hot, against 30 mV. Turning mismatch off block by
   block in the worst ff_hot sample gives 15.9 mV without the bias cell's mismatch, 20.9 mV
   without the CMFB's, and 29.9 mV without the transconductors', so the spread comes mostly
   from the bias lines: VBN is made through PMOS copies of the core into an NMOS diode, and
   VBP through an lvt NMOS copy into a PMOS diode, and the fold sources and the sinks follow
   different chains. Four changes were run the same way and not kept: sense pairs of four
   times the area (sigma 9.1 to 8.5 mV), a PMOS mirror at L = 1 um (no gain in spread, margin
   38 to 42 degrees), the CMC parts at 4.5/1 with MND alike (noise 311 uV, margin 47 to 52
   degrees), and the CMC parts at 3/1 with a fixed part of 2.5 units (margin 65 to 70 degrees,
   but 38.8 mV worst).

Clamps
------

Clamps open at ss_cold
   The clamps' transmission gates at 0.9 V had 191 kOhm a side at ss_cold (1.4 kOhm at tt),
   against 1/G of 12.5 kOhm, so the integrators were already moving when CLAMP fell, and the
   wake row measured free settling. The clamps are now nfet_01v8_lvt, 36/0.25 in nine
   fingers, with the body on VCM in an isolated p-well, so they conduct at mid-rail at 1.62 V
   and -40 C. The wake bench prints X's differential voltage just before CLAMP falls: on
   commit ab1a15d it is 1.4 mV (code 0) and 2.6 mV (code 7) at tt, and 5.6 mV at ss_cold
   (8.3 mV with 24 um).

Whole circuit
-------------

Cutoff at code 4 off the trim target
   The MIM integrators of 31 um squares put the cutoff at code 4 above the 2.03 MHz that the
   trim search aims at, so the nominal code was not the middle of the trim range at tt (that
   run's figure was not kept). The squares are now 32 um (C_X 4.2 pF, C_Y 8.3 pF), and code
   4 gave 2.021 MHz at tt in the first sign-off run, on commit 23dfdd5.

CMFB instantiated in the wrong port order
   The first whole-circuit run at tt (function, outside CI, commit not recorded) gave a
   pass-band gain of -171 dB and a singular matrix at the Y CMFB. xschem writes a cell's ports in its symbol's order, which for stillwake_cmfb is
   P N ENB VCM CMC VBN VDDA VSSA, while the analog netlist and two benches wrote ENB after
   VBN, so VBN drove the power-down switch and ENB fed the tails. The instances now follow the
   symbol; the other cells' port orders were compared with their instances and agree.

Operating point of the whole filter
   With the first bias cell the direct operating point of the filter failed (dynamic gmin,
   true gmin and source stepping all stopped) in many cases, and the runs went on through
   ngspice's transient fallback. The bias alone converged, and so did the filter with ideal
   sources on the four bias lines, so the bias cell was to blame. Three things in it made the
   homotopy hard. PCAS came from a separate replica branch fed by an NG copy, so the core's p
   cascodes closed a second loop through the NMOS side. VBP was an lvt copy of NG while VBN
   came from PG, so during stepping the fold sources of every transconductor could run far
   above the tails. The VBP fast charge also hung a pass device on VBP whose other end was held
   only by leakage. PCAS now comes from a resistor (RP) in the PG branch, as NCAS comes from RN
   in the NG branch, VBP is a copy of VBN (MBP1, nfet_01v8 20/1), and the VBP fast-charge switch
   sits in the source of its 7x diode.

   That was not enough at ss_cold. The first grids of these cases were run with plain ngspice,
   without the kit's ``ngbehavior=hsa``, and converged everywhere; under signoff's settings
   (sign-off run on commit ec2471b, and grids of each deck's ``op`` with
   ``optran 1 1 1 0 1u 0`` under the same settings) the trim deck at ss_cold still failed with
   ngspice's default sparse solver, and with KLU the cmloop deck at ss_cold and three of the
   five hd3 mismatch samples at ss_cold failed instead. Holding any of NG, PG, PCAS or NCAS at
   its value made those cases converge, while ngspice options (iteration limits, more gmin
   and source steps, a shunt conductance, nodesets on the core) did not. A start-up leak of
   twelve long nfets from PG to ground made every deck converge in those grids, but in the
   sign-off run it slowed the bias start-up to 3.5 to 8 us, because its internal nodes charge
   through its own tiny current, and cmloop at ss_cold failed again. It was withdrawn.

   What stands: every configuration uses KLU, which finds the trim deck's operating points at
   every corner; cmloop keeps the sparse solver, with which its operating point is found at
   every corner, and so does noise, because ngspice's noise analysis does not run under KLU
   (the first run with KLU everywhere printed no noise figure); and hd3 starts from power-down, with EN, fast charge and clamps driven as the
   sequencer drives them, so its operating point is the simple powered-down one and the
   filter has settled long before the measured window. Every bench still fails when its
   operating point comes only from the transient fallback. The direct operating point of the
   whole filter at ss_cold remains sensitive to the solver, which we count as open.

Bias
----

VCN and VCP followed I times R
   VCN and VCP were set by a cascode replica on a resistor, so the cascode sources moved with
   IU R rather than with the sinks' Vdsat, and at code 0 the fold sources kept only 10 to 30 mV
   of VDS over VDSAT at every corner (gmdc deck with each device's VDS - VDSAT printed, on
   commit 0aaeac7). Each line is now a cascode replica on a long triode device whose gate is the
   line itself (MCNT, MCPT), so the replica's source sits at a fixed multiple of the cascode's
   Vov and follows code and corner. MCNT is 0.55 um wide because the 0.42 um by 2 um nfet bin
   fails ngspice's parameter check (Dsub) at ss.

BIAS_OK stuck low at ff_cold
   The detector compared an IU copy of MN1 with three long PMOS pull-ups that follow
   VDDA minus the PMOS threshold, not the core. At ff, -40 C and 1.98 V the lowest codes put the core current
   below that threshold, so BIAS_OK never rose. DETECT now compares the IU copy of MN1 with half an
   IU copy of MP3 (MK1), so the threshold is half the core current at every code and corner.
   Since the two copies do not compare while the core is off or being kicked, MK7 holds DETECT
   high while START is high. BIAS_OK rises in startup at codes 0, 1 and 4 and in wake at codes
   0 and 7 at every corner of the sign-off run on commit e726f4f.

Core p mirror near triode at ss_cold
   PCAS comes from RP in the PG branch, and the drop across it sets the core p mirror's VSD:
   0.077 V at ss_cold, 0.107 V at tt and 0.165 V at ff_hot (direct operating points of the
   cmloop deck of the sign-off run on commit e726f4f, under signoff's settings). At ss_cold
   that is at the edge of triode. Every PMOS copy has the same cascode gate and so the same
   VSD, so the copies keep their ratios, but the core's output resistance is low there. A
   longer RP (45 um) was tried only for the operating point, where it did not help; it is
   not changed.

Benches
-------

Common-mode loop opened with an inductor and a capacitor
   The CM loop bench opened each loop with 1 GH and 1 F (sign-off runs of the first cut, whose
   commits were not recorded). At ss_cold the operating point then failed, because ngspice's transient fallback cannot settle through such elements; at
   ff_hot the Y loop started at -180 degrees and the phase margin measurement took the file
   for -T. Opened with the Y CMFB, the Y node is held by nothing else, and the loop's path
   through G2, X and G3 gives the open loop a pole in the right half-plane, so its gain
   starts at -180 degrees and rises to -90. The loops are now opened by a voltage source in
   series with each sensed line, so the operating point is the closed filter's, and the
   measurement takes the phase at the crossing between -360 and 0 degrees, which reads such
   a loop and still gives a file holding -T a negative margin.

gmdc at code 7 after an alter
   At ss_cold the operating point after altering the trim sources to code 7 did not converge,
   and the run stopped. Code 7 now comes from a parameter with ``alterparam`` and ``reset``,
   so it starts from a fresh operating point.

Start-up after a slow ramp read as settled at once
   The start-up bench gave 0 us (sign-off runs of the first cut, commit not recorded) for the
   case with EN tied high while VDDA ramps, at every corner: the core is running before VDDA
   reaches 90%, and the constant-gm current does not move after that. A core that never started would read 0 us as well, since it stays inside
   any band drawn around its own zero. The bench now fails unless the core of the
   power-down case carries current at the end and the ramped core ends within 2% of it; at
   tt, ss_cold and ff_hot the two end at the same current.

Start-up check failed a running core at code 0
   The start-up bench stops if the core's drop across RN is under a threshold, which was 50 mV,
   set at code 4. At code 0 a running core drops only 43 mV at ss_cold and 50 mV at ff_cold
   (``signoff sim signoff/stillwake.toml startup --at code=0`` at every corner and crossing,
   on commit f255ac5), so the project row at codes 0 and 1 would have failed on a working
   core. The threshold is now 20 mV, about half the least running value; a core that never
   started drops almost nothing.

CI past its two hours
   In a fresh clone of commit e05e6c9, CI ran past the two hours it is given (the filter's spec
   check 72 min, its planted faults 27 min, the transconductor's configuration 25 min). Three
   benches spent most of it. HD3 ran 60 us to read four tone periods; it now runs 30 us and
   reads the two periods from 10 to 30 us, which over the 25 records of that run differs from
   the longer reading by at most 0.03 dB. At ss_cold all but one of the tuning loop bench's
   decks failed their direct operating point along all three retries, each after a search of
   half a minute or more, before the settled node sets reached it: 13 of the bench's 17 minutes,
   and the same again in the planted fault on the loop's capacitor, whose corners ran one after
   another. Once a deck has needed the node sets, the later decks in the same run folder now
   start from theirs. From its direct operating point gmdc needs gmin stepping at every point of
   its DC sweeps, so a code took five to eight minutes. At tt a sweep of a source that drives
   nothing, with the bias cell alone and its inputs from ideal sources, needs gmin stepping at
   every point as well, and removing any one of the cell's devices, an open switch among them,
   ends it (cut-down copies of the gmdc deck in ngspice on the cells of that commit, not kept);
   the cause, which points at the solver's pivoting rather than at a device, is not found. From
   the settled node sets the sweeps need none. gmdc now starts each code there, and runs its
   three codes at once, each in a folder of its own: the transconductor's configuration took 70
   s in CI on commit 79bbf1d against 17 min on 3a8967b, with the same HD3 of the extracted
   transconductor over the five corners (-62.373 to -36.147 dBc) and every other gmdc figure at
   tt, ss_cold and ff_cold within 1e-4 of that run (``signoff sim signoff/stillwake_gm.toml gmdc
   --corner tt,ss_cold,ff_cold -j 3`` on the benches of commit 79bbf1d).

Cutoff
------

The cutoff row allows 1.76 to 2.24 MHz, a ratio of 1.273, for every part trimmed once at 27 C
and 1.8 V and then run anywhere in the specification's ranges. The figures below are from
``make crossings`` on commit b0620e6 and the sign-off run on commit e726f4f, except where a line
names another run.

Budget
   ====================================  =========  ==============================================
   term                                  ratio      source
   ====================================  =========  ==============================================
   trim residual at 27 C                 1.066      worst step 6.4% (codes 4 to 5 at tt)
   output load, 0.4 to 0.5 pF            1.012      +1.15% at tt, code 3
   supply, 1.62 to 1.98 V                1.019      ff at 125 C, code 0 (1.849 and 1.884 MHz)
   res_high_po, -40 to 125 C             1.092      -2.8% and +6.1% from 27 C (see below)
   left for G times R over temperature   1.060      about +-2.9%
   ====================================  =========  ==============================================

   The resistor's own drift was read with ngspice under signoff's tt header and settings on
   commit e73fbd4 (a 1.41/100 res_high_po: 22.65, 23.31 and 24.73 kOhm at -40, 27 and
   125 C). At tt and code 3 at 1.8 V the cutoff moves +9.85% at -40 C and -15.7% at 125 C,
   which is G times R moving +6.8% and -10.5%: a ratio of 1.193 where the budget leaves
   1.060. The temperature term alone (1.303) is wider than the whole window, so the row
   cannot hold over the full range with this transconductor, whatever the trim does. Two
   more terms add to it at the corners:

   - At 27 C the eight codes span 1.428:1 at tt, but fast transistors with low passives and
     slow transistors with high passives are 1.525:1 apart at code 0 and 1.449:1 at code 7.
     ss with high passives reaches the 2.03 MHz target at code 7 (2.072 MHz), while ff with
     low passives is still 7.5% above it at code 0 (2.183 MHz).
   - The steps at 27 C are monotonic for tt, ss with high passives and ff, but with ss
     transistors and low passives code 7 (2.678 MHz) falls below code 6 (2.718 MHz), since
     tail 1 runs out of headroom at the top codes. That combination picks code 0, so the
     search is not misled, but the top of the range is not usable there.
   - At 125 C, 1.62 V and code 7 tail 1 leaves saturation (gmdc at ss_hot: 42 mV below
     VDSAT, with tail 2 28 mV above), and G at code 7 is only 2.6% above code 4, so the slow,
     hot corner falls 27.6% from 27 C where tt at code 3 falls 15.7%.

Cutoff at the crossings
   ============================================  =====  ==================  ======
   crossing                                      code   0.5 / 0.4 pF (MHz)  row
   ============================================  =====  ==================  ======
   tt, 27 C, 1.8 V                               3      2.028 / 2.051       met
   tt, -40 C, 1.8 V                              3      2.227 / 2.253       missed
   tt, 125 C, 1.8 V                              3      1.710 / 1.730       missed
   tt, 125 C, 1.62 V                             3      1.691 / 1.711       missed
   ss, -40 C, 1.62 V, passives high (ss_cold)    7      2.299 / 2.325       missed
   ss, 125 C, 1.62 V, passives high (ss_hot)     7      1.501 / 1.519       missed
   ss, 125 C, 1.62 V, passives low               0      1.842 / 1.863       met
   ff, -40 C, 1.98 V, passives low (ff_cold)     0      2.414 / 2.442       missed
   ff, -40 C, 1.98 V, passives high              7      2.313 / 2.340       missed
   ff, 125 C, 1.62 V, passives low               0      1.849 / 1.870       met
   ff, 125 C, 1.98 V, passives low (ff_hot)      0      1.884 / 1.906       met
   ============================================  =====  ==================  ======

   ss_hot and ff_cold, the slow-hot and fast-cold ends, are corners of the sign-off
   configuration, so the row is judged there in CI. The other misses are listed in the
   pending list with their figures.

Attempts on the drift (open)
   Every attempt below was run outside CI on the trim bench's deck or on gmdc; those made
   before the first sign-off run did not record their commit.

   1. A replica of a pair-1 device, gate at VCM, in place of the cascode above the VBN diode,
      so that the diode sits at the tail's VDS (tt, code 4): tail 2 then carried 43% more than
      its share at 125 C, and G fell 23% from 27 to 125 C.
   2. The same with 4.8 kOhm in series with tail 2's drain: G moved +6.5% and -14.6%, but X
      sat 26.6 mV below VCM at ff_hot without mismatch.
   3. Pairs' bodies tied to their sources in an isolated p-well: tail 1 gained 8 to 21 mV and
      G moved +8.4% and -17.8%.
   4. Ideal tails at their tt ratios, as a bound: G still moved +7.0% and -12.7%, because the
      core and pair 1 do not keep one inversion level over temperature, and G = gm1 - gm3
      magnifies any change of their ratio by about 1.7.
   5. Pairs and core units widened by 1.1, 1.25 and 1.5 (commit a9b2c5a keeps 1.1): 1.25 gave
      -40.7 dBc at ss_cold and code 4, 1.5 gave -33 dBc, so the headroom bought costs the
      cancellation first.
   6. Cascode lines from VDSAT replicas and VBP from VBN (commit a2e2b63): the cascodes and
      fold sources keep their headroom at code 0, but the tails still leave saturation at
      code 7 and 125 C (above).
   7. Trim code 0 lengthened (R0 from 8.74 to 24.4 um) so that ff with low passives reaches
      the target: trim on commit ec2471b with that change gave 2.247 and 2.272 MHz at ff_cold
      and 1.772 MHz at ff_hot, but in the sign-off run on commit 40cbccd start-up after a
      slow supply ramp took 1.51 us at ff_cold and code 0, against 1 us. Withdrawn.

   Of the kit's poly resistors res_xhigh_po is flat within 0.01% from -40 to 125 C, but it
   does not cancel the MOS term, which is the larger. The remaining lever was a loop that
   sets G times R directly, a master input stage in a DC loop against a resistor. The second
   revision of the architecture adds it (Tuning loop, below), and the figures above are those
   of the filter before it.


Alias attenuation at code 7 and ff_cold (closed)
   The function bench runs codes 4, 0 and 7 at every corner, and at ff_cold code 7 puts the
   cutoff at 3.57 MHz, where the 18 MHz tone is 28.2 dB down against 30 dB (sign-off run on
   commit 89f6c10). A second-order response falls 40 dB a decade, so 30 dB at 18 MHz needs a
   cutoff at or below 3.2 MHz. Code 7 must keep ss able to reach 2.03 MHz at 27 C (2.072 MHz on
   the trim table), so the code-7 cutoff may spread by at most 3.2/2.03 = 1.58 from ss at 27 C
   to ff_cold. Process and passives give 1.45 of it at 27 C and 1.8 V (2.072 to 3.002 MHz),
   and the drift at ff from there to -40 C and 1.98 V another 1.19 (3.002 to 3.566 MHz), 1.72
   in all. With the drift that
   the cutoff budget allows, 1.03, the spread would be 1.49 and the row would be met. So the
   row misses for the same cause as the cutoff row, and the attempts above are its attempts.

   With the tuning loop the function bench runs the code that the trim search picks for the
   corner's process, as a part would be trimmed, rather than codes 4, 0 and 7, and the row is
   met at every corner (run F3).

Tuning loop
-----------

Unless a line says otherwise, the figures of this section come from run F7 (``signoff run
signoff/stillwake.toml`` in a fresh clone of commit 2256270, outside CI), with the four
transconductors of the filter extracted (C only) and the control, bias and tuning-loop cells,
the master among them, as schematics. Run F3 is the same in CI on commit 85a9736, before VBN's
diode went from one tail unit to three.

The drift above comes from G = gm1 - gm2 moving against the core's 1/R, so the constant-gm
cell no longer sets G on its own. stillwake_tune holds it with a loop. Its master input stage
is built from the transconductor's own pairs and tails on VBN, with its drains on a folded
output at the transconductor's fold voltage. The input is the DC voltage ΔV = IU·R_D between
two Kelvin taps of a res_high_po string that carries a copy of the core current IU. The
master's output current G·ΔV is compared with a second copy of IU, and the difference is
integrated on C_T (2.9 pF). The integrator's voltage steers a pair whose tail is a copy of IU
into the feed of the bias lines (PGX and PCASX), which is 2 IU (1 + x) with x between -0.6 and
+0.6. Every line, fast-charge branches included, hangs on that feed, so tails, fold sources,
sinks and cascodes keep their ratios. At lock G·IU·R_D = IU, so

::

    G = 1 / R_D(code)

whatever IU and the transistors do. R_D(4) is 12.25 kOhm for 81.6 uS, and TRIM picks taps on
R_D in the same ratios (0.75 to 1.32) as on the core's string, so that x is left with the drift
to cover. The two copies of IU swap places on every chopper phase, so G·R_D = 1 does not rest
on their match. With the loop the cutoff row is met at tt, ss_cold, ff_hot and ff_cold; ss_hot
is the next revision's.

   ==========  ====  ===========================  ======  ==================
   corner      code  cutoff, 0.5 / 0.4 pF (MHz)   x       range left
   ==========  ====  ===========================  ======  ==================
   tt          4     2.018 / 2.041                -0.13   36%
   ss_cold     6     1.963 / 1.986                -0.22   40%
   ff_hot      0     1.880 / 1.902                -0.01   41%
   ff_cold     0     2.021 / 2.044                -0.33   18%
   ss_hot      6     1.363 / 1.380                +0.46   3.5% (missed)
   ==========  ====  ===========================  ======  ==================

   At the crossings of the table in Cutoff above, the trim bench with the loop (run C2,
   ``signoff sim benches/crossings/crossings.toml trim -j 3 --out build/crossings_trim`` on
   commit de8630e) gives:

   ============================================  =====  ==================  ======
   crossing                                      code   0.5 / 0.4 pF (MHz)  row
   ============================================  =====  ==================  ======
   tt, -40 C, 1.8 V                              4      2.064 / 2.087       met
   tt, 125 C, 1.8 V                              4      1.847 / 1.869       met
   tt, 125 C, 1.62 V                             4      1.774 / 1.794       met
   ss, -40 C, 1.62 V, passives high (ss_cold)    6      1.963 / 1.986       met
   ss, 125 C, 1.62 V, passives high (ss_hot)     6      1.360 / 1.377       missed
   ss, 125 C, 1.62 V, passives low               0      1.884 / 1.906       met
   ff, -40 C, 1.98 V, passives low (ff_cold)     0      2.021 / 2.044       met
   ff, -40 C, 1.98 V, passives high              7      2.138 / 2.162       met
   ff, 125 C, 1.62 V, passives low               0      1.874 / 1.895       met
   ============================================  =====  ==================  ======

   Of C2's crossings only ss_hot misses, where the loop runs out of range. C2 has no crossing
   at ss, 125 C and 1.98 V; with high passives and code 6 the cutoff misses there as well, for
   the same cause (datasheet, Limits), and no project run gives its figure. tt at 125 C and
   1.62 V keeps the least margin, 0.8% above 1.76 MHz. The resistor's own drift (+6.1% at
   125 C) passes straight to the cutoff, since the loop holds G·R_D, and 1.62 V takes a further
   4% off at 125 C, a cause not analysed here.

Loop gain
   With G proportional to (1 + x)^α near lock, the integrator's current moves by α·IU/(2 IU
   (1 + x)) per unit of feed current, and the steering pair turns C_T's voltage into feed
   current with a slope g_s. The loop is an integrator with its crossover at

   ::

       f_c = α·g_s / (4π·C_T·(1 + x))

   g_s is proportional to the steering pair's tail, a copy of IU, so f_c follows IU/(1 + x).
   In weak inversion g_s = 2.4 IU/(4 n·U_T), and with α = 0.5 this gives 1.4 MHz at tt and
   code 4 on C_T alone, and 1.1 MHz with the hold beside it. tuneloop measures 0.53 MHz with FC
   low and 0.54 MHz with FC high (run F7). The steering pair runs at 0.3 uA per square, in
   moderate inversion, where gm/I is about half the weak-inversion value.

   tuneloop opens the loop between C_T and the sample-and-hold, where C_T's 2.9 pF drives the
   hold's 0.8 pF, and reads T there by double injection: a voltage source in series in one AC
   run and a current into XG in a second. With SMP held high the hold sits beside C_T, so the
   integrating capacitance in the AC runs is about 3.7 pF.

   The poles above the crossover are the bias lines, the master's fold and mirror nodes, and
   the sample-and-hold, whose zero-order hold lags by half its 200 ns period, 19 degrees at
   0.53 MHz. tuneloop subtracts that lag from the AC margin. VBN carries the gates of every
   tail, and its diode is three tail units at 3 IU (1 + x) to keep its pole well above the
   crossover (Faults met while building the loop, below). The margin
   is 51 to 67 degrees with FC low, the lowest at ff_cold and code 4, and 65 to 83 degrees with
   FC high at the four corners other than ss_hot, and 79 and 93 degrees at ss_hot and code 4
   (run F7). The crossover spans 0.40 to 0.73 MHz at those four corners, 1.8:1 against the
   1.5:1 budget, because IU itself moves with mobility and R over the corners.

   At DC the loop gain is 47 to 57 dB, short of the 60 dB budget. The G error that it leaves
   is 1/T, 0.14 to 0.45%, against 0.1%.

Chopping
   The master's pairs alone have about 5.5 mV sigma of offset, 6 to 11% of ΔV, so the input
   taps, the drain currents at the fold nodes and the two sides of the master's mirror swap on
   CK. The chopper runs at CLK/8 (CHOP from the sequencer, 2.5 MHz), not at CLK. Every edge
   recharges the pairs' gates and the fold nodes, and the charge that arrives after the edge
   is integrated as an error, so the error grows with the chopping rate. SMP samples C_T in the
   second clock cycle of each half-period, and the steering pair sees the held value. A
   half-size dummy switch on the hold side, clocked the other way, takes back the sampling
   switch's charge.

   tuneloop prints the offset that chopping cancels (half the feed's difference between the
   two static phases) and what the running chopper leaves (the chopped feed against the mean of
   the two phases). Without mismatch the first is zero, as it should be. The second is a
   systematic shift, 3.0% at tt and 7.1% at ss_cold (run F7), which G follows less than one
   for one. Every AC bench holds the chopper in one phase, so the cutoff rows see the static
   loop, and the running chopper moves the cutoff up by less than the feed's shift. The
   architecture gives the whole loop residual 1%, so this term alone misses it. It is listed
   in signoff/pending. The spread with mismatch is recorded below (Runs outside CI).

Current
   The loop draws 102 uA from VDDA at tt and code 4, against the architecture's 120 uA: an
   operating point of stillwake_ctl, stillwake_bias and stillwake_tune with the tune cell's
   VDDA through a 0 V source, the chopper in one phase and the clamps open (ngspice on the
   schematic netlists of commit 1a27248, outside CI). The whole of control, bias and loop draws 142 uA
   there.

Settling (open)
   C_T is held at VCM from EN until the clamps open, so x starts from 0, and the loop has the
   20 cycles between the clamps opening and READY, 1 us, to reach its end value. The project
   row takes the current of the master's tail 1, the transconductor's own tail device on VBN,
   and asks for 2% at READY with HOLD = 4. The loop's first steps are fast, but each step of x
   reaches G only through the bias lines, which follow it with their own time constants, so
   the tail current keeps moving after the clamps open. Three attempts are recorded. The first
   two were run on work in progress that was not committed, so they name no commit.

   1. As first built, with the VBP and VCP fast-charge sinks on a copy of VBN: 5.1 to 5.8% at
      tt and 26.5% at ss_hot on the lines' scale, and the output itself settled only after
      3.8 us at ss_cold and code 0, because VBP and VCP were charged after VBN (below).
   2. Fast charge of VBP and VCP from the core (NGF) again, an n switch beside VCP's p switch,
      the sampling switch narrowed with its dummy, and the preset switch 10 um wide: 5.7 to
      7.0% at tt and 12.8% at ss_hot on the lines' scale, with the output settled by READY at
      every corner.
   3. The same on the tail current, the figure of the row (run F3): at code 0 2.9% at tt,
      16.4% at ss_cold, 1.7% at ff_hot, 15.1% at ss_hot and 7.2% at ff_cold; at code 7 2.6%,
      6.3%, 0.02%, 0.7% and 0.3%. Six of the ten runs miss 2%, code 0 worst, where the lines
      carry the least current and move slowest.

   VBN's diode then went from one tail unit to three for the loop's phase margin (Faults met
   while building the loop, below), which makes that line about three times faster. That was not an
   attempt at this row, but it brings the figure to 0.46% at tt, 2.08% at ss_cold, 0.17% at
   ff_hot, 4.18% at ss_hot and 1.40% at ff_cold at code 0, and 2.40%, 4.35%, 0.02%, 0.69% and
   0.02% at code 7 (run F7). Four of the ten runs still miss 2%, the worst at ss_cold and code
   7. Meeting the row needs either a later READY or bias lines that follow x faster still, and
   the row stays listed in signoff/pending.

Faults met while building the loop
   The operating point of the whole circuit with the loop closed fails at ss_cold along most
   solver paths, and which path works changes with the solver's pivoting. Every command bench
   runs its decks through the same retries (sparse solver, gmin of 1e-13, both) and then from
   node sets taken at the end of a transient in which the same circuit powers up from zero.
   noise, cmloop and bias_lines now run through ``benches/opdeck.py`` for that reason, and the
   chopped tuneloop run starts from zero (uic), since its own operating point failed every way
   at ss_cold.

   gmdc, which now biases its transconductor through the bias and tuning-loop cells, fails its
   direct operating point at ss_cold too. There ngspice's sparse solver took some ten minutes
   a code to fail, and each DC sweep after a failed operating point tried again at every point,
   so the deck now stops after a failed operating point and its retries keep KLU
   (``--no-sparse``). KLU refused the settled node sets at first, because the sweep's source
   node vid drives only the E sources' inputs and has no matrix element of its own; a 1 MOhm
   resistor to ground gives it one.

   The model bench finds no operating point for its X and Y node deck at ss_cold and code 7,
   with any solver setting or from the settled node sets. The settled transient leaves VCP at
   0.06 V there: at -40 C and 1.62 V, with the largest G that the codes ask for, the VCP line's
   sink is out of saturation. Codes 4 and 0 are met at that corner. The row stays in
   signoff/pending for the next revision, which reopens the lines' headroom.

   A fixed sink at the bottom of the R_D string, meant to carry most of its current, latched
   the string's middle at VSSA at the corner where the copy of IU fell below it. The pair that
   holds the middle at VCM now sinks the whole string current.

   The steering pair drove PCASX directly at first. At 1.62 V and -40 C PCASX sits only 0.4 V
   above VSSA, which left the pair no VDS, so the steered current now reaches PCASX through two
   mirrors.

   The fast-charge sinks of VBP and VCP were moved onto a copy of VBN (VBNF) so that they would
   scale with x. That put their charging behind VBN's, which takes 300 ns at ss_cold and
   code 0, and at HOLD = 4 VBP and VCP had not moved when FC fell. x is 0 during fast charge,
   so they are back on a copy of the core's NG. VCP sits at 0.19 V at ss_cold, where its p
   fast-charge switch stops conducting near its threshold, so an n switch now sits beside it.

   The switch that holds C_T at VCM until the clamps open was 1 um wide. The master drives its
   whole output current into C_T while its lines charge, and at ss_cold C_T ran 0.6 V up, so
   x started at the top of its range. It is now 10 um wide.

   With a 4 um sampling switch, x jumped by about 5% (2.5% on the lines' voltage) for the
   50 ns of each sample, because the held value sat one pedestal below C_T. The switch is now
   1 um with a half-size dummy, and the lines' ripple is 0.4 to 0.7% peak to peak.

   The loop's gain was first read with the series source alone, T = -v(ct)/v(xg). That holds
   only where the impedance looking back into CT is far below the one looking into XG, and
   here C_T drives the hold through its switch, impedances of the same order. The reading put
   the crossover 15% high with an in-phase part that hid 9 degrees of lag, so tune_phase_margin
   read 49.1 degrees at ff_cold, code 4, FC low (run F3), where double injection gives 40.4
   degrees at 671 kHz against the row's 45 (``signoff sim signoff/stillwake.toml tuneloop
   --corner ff_cold`` on commit d8fe5ae; 49.8 degrees at tt, where the series source read
   59.1). Before the hold's lag the margin there was 64.6 degrees, so the loop itself was
   stable. The lag took 24 degrees at that crossover, the highest of the row's cases with FC
   low, and the VBN line most of the rest, by a probe of the line voltages in a copy of the
   loop deck that was not kept: its diode was one tail unit at IU (1 + x) on the gates of
   every tail. The diode is now three tail units fed with 3 IU (1 + x), which costs
   2 IU (1 + x) from VDDA and puts the line's pole about three times higher. The margin at ff_cold,
   code 4, FC low is 51.2 degrees at 710 kHz, and 56.4 degrees or more in every other case of
   the row (run F7). The faster line also brought the loop's tail current closer to its end
   value at READY (Settling, above).

   The VBP and VCP fast-charge switches dropped enough at 14 IU that VBP and VCP stepped when FC
   fell. MBPF10 is now 64 um wide and MCPF7 4 um.

   The model's one-transconductor fixture, outputs shorted and CMFB on them, rang at ss_cold
   with nothing on the CM node but wiring, so the settled node sets came from a ringing
   transient and its operating point failed every way. It now carries C_X on each output,
   which the differential current through the short does not see.

Noise
-----

Output noise above the stretch row (open)
   The noise bench gave 512 uV rms at tt from 10 kHz to 2 MHz against the stretch row's
   150 uV, and the sinks of the four transconductors (6/0.5 in eight fingers) gave 83% of the
   noise power, almost all of it flicker noise. Each sink is now a fixed part on VBN (20/1 in
   two fingers), which carries most of the current, and a small part on CMC (2.25/0.5 in three
   fingers) that the CMFB controls. The noise bench on commit 5ea72d6 gives 388 uV at tt, of
   which the CMC parts give 56%, the fixed parts 18%, the fold sources 11%, pair 1 11% and
   pair 2 3%. A CMC part at L = 1 um gives 311 uV but costs the CM loop's phase margin (see
   Common-mode feedback). The row stays printed as missed.

Sequencer
---------

d_cosim outputs start low
   d_cosim drives every output to 0 until the model first runs, so FC and CLAMP were low at the
   operating point for about 1 ns. They now leave the library inverted and the netlist inverts
   them back, so they are high from the operating point on.

vlnggen library name
   With SystemVerilog sources ``ngspice vlnggen`` names its output ``.so``, and it exits with 0
   even when the Verilator build fails. The make rule renames the library and checks that it is
   there.

Icarus ``$isunknown`` on a concatenation
   Icarus 13 returned 1 for a concatenation of known bits, which gave 1042 false unknowns in the
   reset test. The testbench copies the outputs into a variable first.

Testbench race at the clock edge
   Raising EN 1 ns before a clock edge made the bench's ``#1`` land on the edge, and it reported
   FC one edge early at HOLD = 31. Enable offsets are now at most 23 ns after a falling edge.

Physical-only cells left out of the final Verilog
   OpenROAD writes ``6_final.v`` with every physical-only cell removed, so a netlist made from it
   alone would lose the cells that leak without switching. ``flow/gates_spice.py`` takes the logic
   from ``6_final.v`` and the fill, tap and decap cells from ``6_final.def``, and keeps each one
   whose subcircuit in the kit's SPICE holds devices. The kit's fill and tap cells are empty and
   the flow places no decaps, so on commit 215bf3c all 244 of them are left out, and the netlist
   holds the 89 logic cells and the three output buffers.

Clock load with an open output
   Clock tree synthesis adds a load inverter (clkload0) whose output is connected to nothing, so a
   converter that insisted on every pin would refuse the flow's own netlist. An open output
   gets a node of its own, and the generator still fails on an open input, an unknown cell or pin,
   a constant, an ``assign``, or a DEF whose logic cells differ from the Verilog's. ngspice folds
   node names to lower case, so the flow's net fc and the port FC would have been one node. Every
   internal net is prefixed with ``n_``, and a clash that remains stops the generator.

VCCD current in power-down higher at ss_hot than at ff_hot (open)
   With the gate-level sequencer the pd bench draws 11.86 uA from VCCD at ss_hot, more than the
   9.02 uA at ff_hot on a higher supply. EN is low in pd, so every flop is held in reset while the
   20 MHz clock runs, and the direct operating point converges at every corner with ngspice's
   transient fallback off. Stopping the clock splits the current into switching and leakage. The
   running column is run P1, ``signoff sim signoff/stillwake.toml pd --corner X -j 2`` for each
   corner on commit 215bf3c. The stopped column comes from the decks of P1 with the clock source
   at 0 V, run with ngspice under signoff's settings.

   =========  ======  ======================  ===================  ==========
   corner     VCCD    clock running (uA, P1)  clock stopped (uA)   VDDA (uA)
   =========  ======  ======================  ===================  ==========
   tt         1.8 V   7.98                    0.0012               0.00036
   ss_cold    1.6 V   5.98                    0.127                0.00024
   ff_hot     1.95 V  9.02                    0.143                0.0185
   ss_hot     1.6 V   11.86                   5.26                 0.0122
   ff_cold    1.95 V  8.36                    0.0018               0.00030
   =========  ======  ======================  ===================  ==========

   The switching part is 0.18 to 0.23 pF charged each cycle, from the clock tree and the flops'
   clock pins. The leakage at ss is the problem. At ss_hot 0.58 uA flows in each of the nine
   sky130_fd_sc_hd__dlygate4sd3_1 cells that the flow inserts to fix hold, through the second
   inverter, whose pfet_01v8_hvt of 0.42/0.5 um is off (operating point of the P1 deck at ss_hot
   with the clock stopped). A lone device of that size with its gate on its source and 1.6 V
   across carries 0.60 uA at ss_hot and 14 nA at ss_cold, against about 2 pA at tt, ff_hot and
   ff_cold, under signoff's header and settings for each corner, and 0.12 uA with the ss_hot
   header set to 27 C. That size falls in the kit's bin phighvt_model.45, whose nfactor is -4.46
   and eta0 4.26. We have not found which of the ss corner's shifts turns the device on, and take
   it for a flaw of the model rather than of the cell. The row is reported only, and the flow is
   left as it is, since those cells come from its own hold repair. The view does not
   move the VDDA current: with the d_cosim view, on commit affc120, the same bench gave
   0.00036 uA at tt.

Model
-----

The model bench (``benches/model.py``) takes one transconductor's DC transfer, the admittances
of X and Y in the biased filter and the bias start-up from ngspice at the corner, runs the
real-number model (``model/stillwake.sv``) in Icarus on those parameters, and compares its -3 dB
frequency with the filter's AC at codes 4, 0 and 7. Run M1 is ``signoff sim
signoff/stillwake.toml model --corner tt,ss_cold,ff_hot,ss_hot,ff_cold`` on commit f1d3908.
Every figure in the model bench compares the model with the transistors, whose four
transconductors are the C-only extraction of stillwake_gm. The figures of the attempts below
come from the same command at one corner or at all five, run on the work in progress before
commit a9e9f4e, whose state was not committed, so those runs name no commit.

Model 1% low without the transconductor's phase
   The first model, with G from the DC transfer and no lag, read the cutoff 0.7 to 1.0% low at
   every corner and code. The admittance matrix of X and Y shows G2 and G3 lagging by 0.23 to
   0.51 degrees at 2 MHz, which raises Q and the -3 dB frequency of the transistors. Each
   transconductor in the model now carries the lag as G (v - A3 v^3 - TAU dv/dt), with TAU from
   the phase of the same cell's short-circuit current at 2 MHz, and the error fell below 0.4%.
   The lag is written as a derivative rather than as a state of its own, since TAU is 0.3 to
   0.7 ns and a separate state would need a step well under 1 ns.

G read at the wrong input common mode
   At code 7 the in-circuit G was 1.6% above the DC transfer's with the inputs at 0.9 V, which
   gave 2.3% of cutoff error at tt. X and Y sit 5 to 11 mV above VCM in the filter, and tail 1
   is near the edge of saturation at the top codes, where 10 mV of input common mode moves G by
   1.5%. The bench now reads the common modes of X and Y from the filter's operating point and
   sweeps the transconductor there, with its outputs shorted so that its own CMFB cell sets
   them as in the filter.

G4's lag counted twice
   G4 has its input and output on X, so its lagging current shows in X's admittance as a
   negative capacitance of about G TAU (18 fF at tt, 0.8% of C_X). The model also lags G4, so
   C_X is now the imaginary part of Y_XX less Y_XY, which is G2's current through the same cell.
   The cutoff hardly moves with it, because Q rises as f0 falls: the model's linear equations,
   solved in numpy with the tt, code 4 parameters of the run before, give 2.1316 MHz with
   the old C_X and 2.1317 MHz with the new one. The parameter is now the capacitance that is there.

Sequencer flops unknown in the model's AC run
   The first AC run at ff_hot hung. EN rose at time zero, and BIAS_OK came 44 ns later, before
   the first rising clock edge, so the flops never saw their reset and READY stayed unknown.
   In silicon the reset is a level during power-down. The model's testbench now holds EN low
   for 0.5 us first, as the wake bench does, and a watchdog ends any run that has not finished
   after 2 ms of simulated time.

Slow DC sweeps with the direct operating point skipped
   Every bench passes ``optran 1 1 1 0 1u 0``, whose first field skips the plain Newton
   operating point and goes to gmin stepping. In a DC sweep of the transconductor every point
   then stepped gmin again, and 301 points took 90 s. With the first field at 0 the points
   still needed gmin stepping, so the fixture has a convergence problem of its own that was not
   looked into. The model bench sweeps 41 points in about 7 s.

READY against the model in the sequencer's testbench
   The testbench drives two copies of the macro model, at tt and code 4 and at ss_hot and
   code 0, and fails when READY rises before the output has entered its 2% band for good.
   With SETTLE set to 5 in a copy of the RTL (Icarus on commit 208fe0e, outside CI) it reports
   six failures, one for each parameter set at HOLD 0, 8 and 31. The parameters are typed in
   from the model bench's run on commit a9e9f4e, before C_X lost G4's lag, which moves C_X by
   0.8% and the model's settling by under 1%.

Trapezoidal ringing in the start-up transient
   With FC held high and a 5 ns largest step, the supply current alternated by 3% from step to
   step. With a 1 ns step it is smooth, so the start-up runs use 1 ns with FC high and 2 ns
   without.

Measurements
------------

AC vectors in wrdata
   ngspice writes a complex vector as a real and an imaginary column under one name, so a file
   without a header can be read two ways. The reader checks that repeated scale columns agree,
   or takes the number of vectors from the command line.

Noise spectrum after ``.noise``
   After ``.noise`` the current plot holds only the totals, and ``wrdata onoise_spectrum`` failed.
   The noise bench selects the spectrum's plot first.

Runs outside CI
---------------

gmdc: one transconductor, outputs held at 0.9 V
   tt, ss_cold and ff_hot from ``signoff run signoff/stillwake_gm.toml`` on commit b0620e6 (the
   extracted cell), the rest from ``make crossings`` on the same commit. G and HD3 at code 4
   unless marked; margins are VDS - VDSAT; gain is G/go.

   ========================= ====== ======= ====== ======= ======== =========== =========== ======
   corner                    G      G,      HD3    a3_rel  g200_rel tail 1,     fold,       gain,
                             (uS)   code 7  (dBc)  (1/V2)           code 7 (V)  code 0 (V)  code 7
   ========================= ====== ======= ====== ======= ======== =========== =========== ======
   tt                        84.1   97.2    -72.4  -0.047  0.987    -0.004      0.135       524
   ss_cold                   84.2   101     -43.9  -0.675  0.752    0.046       0.095       707
   ff_hot                    76.0   73.7    -55.7  0.269   1.04     -0.074      0.195       88
   ss_hot                    64.6   66.3    -57.9  0.205   1.03     -0.042      0.163       88
   ff_cold                   103    124     -60.2  -0.082  0.928    0.035       0.113       862
   tt, -40 C                 92.4   112     -49.1  -0.348  0.836    0.045       0.103       911
   tt, 125 C                 70.0   70.8    -56.5  0.241   1.04     -0.055      0.176       128
   tt, 125 C, 1.62 V         69.4   68.3    -56.7  0.235   1.04     -0.050      0.171       51
   ss, 125 C, passives low   65.8   54.4    -55.7  0.272   1.04     -0.079      0.186       12
   ff, -40 C, passives high  83.9   102     -42.0  -0.587  0.674    0.102       0.091       1060
   ff, 125 C, 1.62 V         74.6   68.1    -55.8  0.263   1.04     -0.062      0.184       23
   ========================= ====== ======= ====== ======= ======== =========== =========== ======

   The cascode lines keep the fold sources and sinks in saturation at code 0 everywhere. At
   code 7 and 125 C tail 1 is in triode, G no longer rises with the code, and at 1.62 V the
   output conductance rises so far that the gain falls to 12 to 51.

Start-up, wake and the CM loop at the crossings
   ``make crossings`` on commit b0620e6. Start-up settles within 0.46 us at every crossing
   except the slow supply ramp at ss, 125 C, 1.62 V with low passives (5.35 us, listed as
   pending). Wake settles within 1.38 us at codes 0 and 7 with READY at least 0.23 us later,
   and the clamps hold X within 8.8 mV. At ss, 125 C, 1.62 V with low passives the output at
   code 7 settles at 155 mV for 200 mV in, from the low gain above. The CM loops keep 57 to 66
   degrees of margin, and without mismatch X sits at most 7.4 mV from VCM, except 22.8 mV at
   ss, 125 C, 1.62 V with low passives. Wake at ff_cold with code 1 (``signoff sim
   signoff/stillwake.toml wake --corner ff_cold --at code=1`` on commit e726f4f) settles in
   0.942 us, and READY comes 0.610 us later, so BIAS_OK rises there.

Mismatch, 40 samples
   ``make mismatch40`` on commit e34eb4f: cmout and hd3 with 40 samples each at tt, ss_cold
   and ff_hot.

   ==========  ==================================  ==================================
   corner      CM error, worst / mean / sigma      HD3, worst / mean (dBc)
   ==========  ==================================  ==================================
   tt          17.1 / 8.8 / 4.6 mV                 -61.7 / -74.0
   ss_cold     21.9 / 10.8 / 5.4 mV                -42.3 / -54.5
   ff_hot      25.4 / 10.6 / 5.5 mV                -61.7 / -68.7
   ==========  ==================================  ==================================

   Every sample meets the CM row (30 mV) and the HD3 row (-40 dBc). Two samples at ss_cold
   miss the HD3 stretch row (-46 dBc), the worst at -42.3 dBc. Y's differential DC offset has
   a sigma of 27 mV at tt, 22 mV at ss_cold and 37 mV at ff_hot. ss_cold is also where one
   transconductor's cancellation is weakest (a3/a1 of -0.675 /V^2).

Tuning loop with 40 mismatch samples (run T5)
   ``make tune-mismatch40 SWEEP_JOBS=3`` on commit de8630e runs tuneloop with 40 samples at tt,
   ss_cold and ff_hot. The run at ff_hot came from the same command at ff_hot alone, run beside
   it (``signoff sim signoff/stillwake.toml tuneloop --corner ff_hot --samples 40 -j 3`` on the
   same commit). The full run was stopped during its ss_cold samples for time: samples 1 to 22
   ran to their end, 23 to 25 were stopped and 26 to 40 were not run, so ss_cold has 22 samples,
   not 40. Each sample runs the trim search with its own mismatch, so the code differs from
   sample to sample. The offset is half the feed's difference between the two static chopper
   phases; the residual is the running chopper's feed against the mean of the two, both as a
   share of the feed.

   ==========  =======  ================================  ================================  ======
   corner      samples  offset, sigma / least / most (%)  residual, sigma / least / most    codes
   ==========  =======  ================================  ================================  ======
   tt          40       27.0 / -49.6 / +50.5             13.9 / -28.4 / +46.2             1 to 7
   ss_cold     5 of 22  25.2 / -31.9 / +36.7             10.0 / -5.6 / +24.0              5 to 7
   ff_hot      40       27.2 / -44.1 / +44.3             13.5 / -21.6 / +40.1             0 to 4
   ==========  =======  ================================  ================================  ======

   The offset is larger than the pairs' mismatch alone predicts: 6 to 11% sigma on G would give
   about 12 to 22% on the feed, since G goes about as the square root of the current, and tt
   shows 27%; what adds to it was not traced. What the running chopper leaves is not small: at
   tt its sigma is 13.9% of the feed against the 1% budget. In four samples at tt (6, 7, 10 and
   20, all at codes 6 and 7, with offsets of 26 to 46%) it leaves nearly the whole offset, as if
   the chopper did not act at all; the others keep between 4 and 71% of it. The cause was not
   analysed. The AC rows hold the chopper in one phase, so no row in CI sees this, and the trim
   search, which also holds it, absorbs the offset of that phase into the code it picks. The
   residual stays listed in signoff/pending.

   At ff_hot four samples (9, 10, 18 and 20) also keep nearly the whole offset. At ss_cold 17 of
   the 22 samples that ran found no operating point with any solver setting: 15 in a range deck
   with the steering held at its low end (codes 5 to 7), and 2 in the loop deck at code 4 with
   FC low. Those samples give no figures, so the ss_cold line holds 5 samples. The range decks'
   failures at ss_cold are where the lines run at their least current at -40 C and 1.62 V; they
   were not analysed further.

Wake with the gate-level sequencer
   ``make wake-gates SWEEP_JOBS=2`` on commit 215bf3c runs benches/wake.sp at tt with the
   gate-level netlist in place of the d_cosim view, through benches/wake_gates/wake_gates.toml
   (``signoff sim benches/wake_gates/wake_gates.toml wake --corner tt -j 2 --out
   build/wake_gates/run``). The d_cosim column is ``signoff sim signoff/stillwake.toml wake
   --corner tt -j 2`` on the same commit. Times are from EN's rise.

   ===========================  ===========  ===========  ===========  ===========
   figure                       code 0,      code 0,      code 7,      code 7,
                                d_cosim      gates        d_cosim      gates
   ===========================  ===========  ===========  ===========  ===========
   settling to 2% (us)          1.1623       1.1601       0.97914      0.97697
   READY (us)                   1.6024       1.6003       1.6024       1.6003
   READY after settling (us)    0.44007      0.44022      0.62324      0.62335
   X before CLAMP falls (mV)    1.2076       1.2087       1.8616       1.8693
   settled output (mV)          199.57       199.57       196.1        196.1
   ===========================  ===========  ===========  ===========  ===========

   Both views open the clamps on the same clock edge and raise READY 20 cycles later on the same
   edge. The gate-level edges come earlier, CLAMP by 2.23 ns and READY by 2.05 ns, because the
   d_cosim view adds the default 1 ns delays of its adc_bridge and of d_cosim itself, and a 200 ps
   dac_bridge edge, while the routed path from the clock pin to the outputs takes under 1 ns at
   tt. Settling starts when the clamps open, so it moves by the same amount, and READY's margin
   changes by less than 0.2 ns. The gate-level run took 3 min 17 s.
