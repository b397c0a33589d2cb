Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix.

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
   ``ngbehavior=hsa``, which signoff sets in its own runs. Every run by hand now uses signoff's
   settings, and the trim command writes them into its run folder.

Common-mode feedback
--------------------

Output common mode 71 mV high
   With the sensed drains mirrored 1:1 onto the CMC diode, X and Y sat 71 mV above VCM at tt.
   The tails work at 0.12 V of VDS against 0.6 V in the bias diode, and the fold sources at
   0.33 V against 1.17 V, so the branch currents miss their nominal ratio by several percent,
   and the loop's transconductance (about 50 uS a side) turns that into tens of millivolts.
   The sensed current is now mirrored four times over with 45 uA taken away by a VBN source, the
   sense pairs are wider (W/L 6), and the sinks have eight fingers against six in the CMC diode.
   The error fell to about 12 mV at tt without mismatch.

X loop phase margin of 32 degrees
   The higher loop gain put the X loop's unity gain near 41 MHz, close to the poles at the CMC
   gates (six sinks at L = 1 um) and at the sensing diode with its 4x mirror. The sinks, the CMC
   diode and the PMOS mirror moved to L = 0.5 um, which raised the margin above 50 degrees. The
   shorter PMOS mirror matches less well, which costs a few millivolts of common-mode spread.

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

Measurements
------------

AC vectors in wrdata
   ngspice writes a complex vector as a real and an imaginary column under one name, so a file
   without a header can be read two ways. The reader checks that repeated scale columns agree,
   or takes the number of vectors from the command line.

Noise spectrum after ``.noise``
   After ``.noise`` the current plot holds only the totals, and ``wrdata onoise_spectrum`` failed.
   The noise bench selects the spectrum's plot first.
