stillwake datasheet
===================

stillwake is a fully differential, second-order gm-C low-pass filter with a 2 MHz Butterworth
response. It is a SKY130 hard macro for the 1.8 V anti-alias path of a sensor interface, and it
is powered down between bursts. When EN rises the bias starts at once. A wake-up sequencer on
the 20 MHz clock holds both integrators at VCM and fast-charges the bias lines for HOLD clock
cycles, then opens the clamps and raises READY 20 cycles later. The cutoff is trimmed once per
part with a static 3-bit code.

The filter is built from four equal transconductors (G1 to G4) on grounded MIM integrators at
two nodes, X and Y. Each transconductor is a cross-coupled double differential pair on
nfet_01v8_lvt, sized so that the cubic terms of its two pairs cancel, driving a folded cascode.
A differential-difference pair senses the common mode of each node on gates alone and sets the
common-mode part of the sinks of every transconductor that drives that node. A cascoded
constant-gm cell on res_high_po biases all of them, and a tuning loop scales every bias line so
that the G of a master input stage equals 1/R_D of a second res_high_po string. The trim code
picks taps on both strings.

::

               VCM                                       VCM
                |                                         |
    INP/INN -> [G1]-->(X)--+--[G3]-->(Y)--+--> OUTP/OUTN  |
                      C_X  |   ^          |  C_Y          |
               [G4]<--+    |   |          |               |
                X->X       +---+---[G2]<--+               |
             [CMFB_X] senses X         [CMFB_Y] senses Y  |
             [CLAMP_X] X->VCM          [CLAMP_Y] Y->VCM --+
    EN, TRIM[2:0] -> [ctl] -> [bias] -> VBN VBP VCP VCN to every G and CMFB
                               ^ feed 2 IU (1 + x)
                             [tune] master G against 1/R_D, chopped on CHOP, sampled on SMP
    EN, CLK, HOLD[4:0], BIAS_OK -> [seq] -> FC, CLAMP, READY, CHOP, SMP

Every figure below names the run that made it. The runs are listed at the end of this
document.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDDA, VSSA
     - supply
     -
     - Analog supply and ground, 1.62 to 1.98 V.
   * - VCCD, VSSD
     - supply
     -
     - Sequencer supply and ground. VCCD must stay within 0.1 V of VDDA.
   * - INP, INN
     - input
     - VDDA
     - Differential input at 0.9 V common mode.
   * - OUTP, OUTN
     - output
     - VDDA
     - Differential output at 0.9 V common mode.
   * - VCM
     - input
     - VDDA
     - 0.9 V reference. It sets the common mode of X and Y and is the level the clamps hold.
   * - EN
     - input
     - VDDA
     - Enable, active high, asynchronous. It must rise once VDDA and VCCD are within their
       operating range (Sequencer). Low powers the analog blocks down and holds the sequencer
       in reset.
   * - CLK
     - input
     - VCCD
     - Sequencer clock, 20 MHz. It also clocks the tuning loop's chopper, so it must run
       whenever the cutoff matters.
   * - HOLD[4:0]
     - input
     - VCCD
     - Wake-up hold in clock cycles, static. Values 0 to 3 act as 4. It is read on the first
       clock edge after the sequencer leaves reset. The wake-up rows are met for HOLD up to
       25 (D6); a larger HOLD can put the output's settling past 2.5 us (HOLD range).
   * - TRIM[2:0]
     - input
     - VDDA
     - Cutoff trim code, static.
   * - READY
     - output
     - VCCD
     - High once the output is valid after EN rises.

BIAS_OK, CHOP and SMP are internal. BIAS_OK goes from the bias cell to the sequencer, and CHOP
and SMP from the sequencer to the tuning loop through the control cell's level shifters.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Parameter
     - Value
     - Note
   * - VDDA
     - 1.62 to 1.98 V
     -
   * - VCCD
     - VDDA ± 0.1 V
     - The corners run VCCD at 1.6, 1.8 and 1.95 V.
   * - Temperature
     - -40 to 125 C
     -
   * - VCM
     - 0.9 V
     - The benches drive it through 200 Ohm.
   * - Input common mode
     - 0.9 V
     -
   * - Largest differential input
     - 300 mVpp, 200 mV DC
     - The HD3 row and the wake-up rows. The benches drive each input through 1 kOhm.
   * - Output common mode
     - 0.9 V
     - Within 30 mV with the inputs at common mode, held by the CM loops; at ss_hot up to
       56.8 mV with mismatch (F7, Results). A differential input can move it further, past
       30 mV with some mismatch samples at 200 mV DC.
   * - Load
     - 0.4 to 0.5 pF per side
     - Wiring included. A lighter load raises the cutoff, by 1.1% from 0.5 to 0.4 pF at tt
       (D1).
   * - CLK
     - 20 MHz
     - The sequencer's times scale with the clock period.
   * - TRIM[2:0], HOLD[4:0]
     - static
     - TRIM is referred to VDDA, HOLD to VCCD.

Results
-------

The figures are from run F7, the whole sign-off run of ``signoff/stillwake.toml``, and run G4,
that of ``signoff/stillwake_gm.toml``, both on commit 2256270 in a fresh clone. F7's last line
was SIGNOFF OPEN, with every failing row on the pending list, and so was G4's. The plots and
the figures that name F3 (commit 85a9736) come from the circuit before VBN's diode went from
one tail unit to three. Of what that change moved, the tuning loop's figures, its tail current
at READY and the model's parameters moved most, and those are given from F7. The source column
names the view that each row is judged on. "Extracted G" means that the four transconductors
are the C-only extraction of the drawn stillwake_gm, while the other analog blocks, the tuning
loop among them, are schematics and the sequencer runs as its Verilator model through d_cosim,
except in the power-down bench, which runs its gate-level netlist from the flow. "Worst" is the
value closest to, or furthest past, the limit over the corners and samples of the row.

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 14 10 6 12

   * - Row
     - Limit
     - Source
     - Worst
     - Where
     - Run
     - Status
   * - Cutoff, trimmed, 0.4 and 0.5 pF per side
     - 1.76 to 2.24 MHz
     - extracted G
     - 1.363 MHz (2.044 MHz at ff_cold)
     - ss_hot
     - F7
     - missed (pending)
   * - Cutoff at 0.4 pF per side (project row)
     - 1.76 to 2.24 MHz
     - extracted G
     - 1.380 MHz (2.044 MHz at ff_cold)
     - ss_hot
     - F7
     - missed (pending)
   * - Cutoff, nominal code 4 (reported)
     - none
     - extracted G
     - 1.490 to 2.719 MHz
     - 
     - F7
     - reported
   * - Tuning loop phase margin, FC high and low
     - at least 45 deg
     - schematic loop, extracted G
     - 51.2 deg
     - ff_cold, code 4
     - F7
     - met
   * - Tuning loop range left (project row)
     - at least 10%
     - schematic loop, extracted G
     - 3.5%
     - ss_hot
     - F7
     - missed (pending)
   * - Tuning loop's tail current at READY, HOLD = 4 (project row)
     - at most 2%
     - extracted G
     - 4.35%
     - ss_cold, code 7
     - F7
     - missed (pending)
   * - HD3, 300 mVpp in, 100 kHz, 5 mismatch samples at tt
     - at most -40 dBc
     - extracted G
     - -65.0 dBc
     - tt
     - F7
     - met
   * - HD3 stretch, same samples
     - at most -46 dBc
     - extracted G
     - -65.0 dBc
     - tt
     - F7
     - met
   * - HD3, 5 mismatch samples at every corner (project row)
     - at most -40 dBc
     - extracted G
     - -41.1 dBc
     - ss_cold
     - F7
     - met
   * - One transconductor, HD3 at 150 mV peak, biased by the loop
     - at most -40 dBc
     - extracted stillwake_gm
     - -36.1 dBc
     - ss_cold, code 4
     - G4
     - missed (pending)
   * - Wake-up settling to 2%, codes 0 and 7
     - at most 2.5 us
     - extracted G
     - 1.317 us
     - ss_hot
     - F7
     - met
   * - READY after settling
     - at least 0
     - extracted G
     - 0.085 us
     - ss_hot, code 7
     - F7
     - met
   * - X held by the clamps before they open (project row)
     - at most 10 mV
     - extracted G
     - 7.5 mV
     - ss_cold
     - F7
     - met
   * - Power-down current, VDDA
     - at most 3 uA
     - extracted G, gate-level sequencer
     - 0.227 uA
     - ff_hot
     - F7
     - met
   * - Power-down current, VCCD, clock running (reported)
     - none
     - gate-level sequencer
     - 16.70 uA (12.44 uA at tt)
     - ss_hot
     - F7
     - reported
   * - Active power
     - at most 1.5 mW
     - extracted G
     - 1.161 mW
     - tt
     - F7
     - met
   * - CM loop phase margin
     - at least 50 deg
     - extracted G
     - 57.9 deg
     - ff_cold
     - F7
     - met
   * - CM output error, 10 mismatch samples at tt
     - at most 30 mV
     - extracted G
     - 26.9 mV
     - tt
     - F7
     - met
   * - CM output error, 10 mismatch samples at every corner (project row)
     - at most 30 mV
     - extracted G
     - 56.8 mV (at most 26.9 mV at the other corners)
     - ss_hot
     - F7
     - missed at ss_hot (pending)
   * - Output noise, 10 kHz to 2 MHz (stretch, from .noise)
     - at most 150 uV
     - extracted G
     - 920 uV
     - ff_hot
     - F7
     - missed (pending)
   * - Whole circuit, 1 MHz gain after READY
     - -0.6 to 0 dB
     - extracted G and d_cosim logic
     - -0.29 dB
     - tt
     - F7
     - met
   * - Whole circuit, 18 MHz attenuation, trimmed code
     - at least 30 dB
     - extracted G and d_cosim logic
     - 37.8 dB
     - tt
     - F7
     - met
   * - Bias start-up
     - at most 1 us
     - schematic
     - 0.403 us
     - ff_cold
     - F7
     - met
   * - Bias start-up at codes 0 and 1 (project row)
     - at most 1 us
     - schematic
     - 0.409 us
     - ff_cold, code 1
     - F7
     - met
   * - Model against transistors, cutoff, codes 4, 0 and 7
     - at most 5%
     - model and extracted G
     - 2.47%; no value at ss_cold, code 7
     - ff_hot, code 7
     - F7
     - not measured at ss_cold (pending)
   * - Sequencer bench and reset test
     - 0 failures
     - RTL in Icarus, with the model
     - 0
     - 
     - F7
     - met
   * - Sequencer flow: setup, hold slack; violations
     - at least 0 ns; 0
     - routed netlist
     - 37.1 ns, 0.100 ns; 0
     - 
     - F7
     - met
   * - stillwake_gm DRC, LVS
     - clean, match
     - layout
     - clean, match
     - 
     - G4
     - met

The curves below are from run F3 at trim code 4 unless a code is named, made with ``make plots
RUN=build/signoff/stillwake`` from F3's folder.

.. figure:: stillwake_hd3.png

   Output spectrum for 300 mVpp differential at 100 kHz at tt, first mismatch sample of the
   hd3 bench (F3). HD2 comes from the sample's mismatch.

.. figure:: stillwake_noise.png

   Differential output noise density at tt from ``.noise`` with the clamps open and the clock
   stopped, so the tuning loop's chopper stands in one phase (F3). ngspice has no periodic
   noise analysis, so this is an estimate. It integrates to 395 uV rms from 10 kHz to 2 MHz.

Cutoff trim
-----------

The trim code selects one of eight taps of R_D, the tuning loop's resistor, and of the bias
core's resistor together, so it sets G = 1/R_D and with it the cutoff. A part is trimmed once,
at 27 C and 1.8 V, to the code whose cutoff is closest to 2.03 MHz, and the code is then kept
at every supply and temperature, where the loop holds G to 1/R_D. The table gives the cutoff of
every code at 27 C and 1.8 V with 0.5 pF per side, from the trim bench's search at each process
corner (F7). The search at ss_cold stands for ss_hot and the one at ff_hot for ff_cold, since
each of these pairs of corners shares its process and passives.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - TRIM
     - tt (MHz)
     - ss, passives high (MHz)
     - ff, passives low (MHz)
   * - 0
     - 1.506
     - 1.186
     - **1.979**
   * - 1
     - 1.620
     - 1.276
     - 2.129
   * - 2
     - 1.743
     - 1.373
     - 2.290
   * - 3
     - 1.876
     - 1.478
     - 2.465
   * - 4
     - **2.018**
     - 1.590
     - 2.650
   * - 5
     - 2.216
     - 1.748
     - 2.902
   * - 6
     - 2.434
     - **1.921**
     - 2.943
   * - 7
     - 2.488
     - 2.140
     - 2.794

The chosen codes are in bold. At ff the cutoff rises by only 1.5% from code 5 to 6 and falls
at code 7, a cause not analysed here; ff picks code 0, so the search is not misled, but the
top of the range is not usable there. Q is between 0.679 and
0.709 at every code (F7). At the corner itself the chosen code gives 2.018 MHz at tt,
1.963 MHz at ss_cold, 1.880 MHz at ff_hot, 2.021 MHz at ff_cold and 1.363 MHz at ss_hot with
0.5 pF per side, and 2.041, 1.986, 1.902, 2.044 and 1.380 MHz with 0.4 pF (F7). At ss_hot the
loop is at the end of its range and Q falls to 0.636. The curves are in the figure below.

.. figure:: stillwake_ac.png

   Differential gain at the chosen code at tt, ss_cold and ff_hot, 0.5 pF per side, from the
   trim bench (F3). The grey band is the cutoff row's window.

Wake-up
-------

While EN is low the analog blocks are off, the clamps hold X and Y at VCM, FC is high and
READY is low. When EN rises the bias cell starts and raises BIAS_OK once its core runs. The
sequencer leaves reset on the second rising clock edge after EN and BIAS_OK are both high.
FC falls HOLD cycles after that (at least four), CLAMP one cycle after FC, and READY 20 cycles
after CLAMP. EN low at any time returns the macro to power-down.

The table gives the events at HOLD = 8 with 200 mV differential DC at the input, from the wake
bench at each corner (D1 at tt, ss_cold and ff_hot, D2 at ss_hot and ff_cold). The logic
events are the same at codes 0 and 7 within 1 ns. BIAS_OK comes early enough at ff to catch
one clock edge more, so every later event there is one cycle earlier.

.. list-table::
   :header-rows: 1
   :widths: 32 13 13 13 13 13

   * - Event, time after EN (us)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - BIAS_OK rises
     - 0.057
     - 0.078
     - 0.044
     - 0.082
     - 0.037
   * - FC falls
     - 0.553
     - 0.553
     - 0.502
     - 0.553
     - 0.502
   * - CLAMP falls
     - 0.603
     - 0.603
     - 0.552
     - 0.603
     - 0.552
   * - Output within 2%, code 0
     - 1.162
     - 1.114
     - 1.052
     - 1.372
     - 0.942
   * - Output within 2%, code 7
     - 0.979
     - 1.020
     - 0.964
     - 1.187
     - 0.819
   * - READY rises
     - 1.602
     - 1.602
     - 1.552
     - 1.602
     - 1.552

.. figure:: stillwake_wake.png

   Wake-up at tt with HOLD = 4 and 200 mV differential DC at the input (F3). The logic traces
   are those of the run at code 0. At code 7 the output settles at 185 mV for the 200 mV input,
   where tail 1 is out of saturation; no row holds the DC gain yet (design review, R21).

HOLD range
~~~~~~~~~~

READY comes (max(HOLD, 4) + 21) clock cycles after the sequencer leaves reset, and the reset is
released at most two cycles after BIAS_OK. With BIAS_OK at 0.082 us at the latest (ss_hot),
READY stays within 2.5 us of EN for HOLD up to 25, at any phase of EN against the clock. HOLD
26 and above can put READY past 2.5 us. The output settles a fixed time after CLAMP falls, so
READY keeps its margin over settling at every HOLD, but the settling itself moves later with
HOLD: the wake-up rows are met for HOLD up to 25 (D6), and a larger HOLD can put the output's
settling past 2.5 us.

We ran the wake deck with HOLD = 0 (which acts as 4) and HOLD = 25 at four corners (D6). The
settling rows hold at both ends, and so does the clamp row (X within 8.9 mV at most, at
ss_cold and code 7 with HOLD = 0).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - HOLD
     - READY (us), tt and ss_hot
     - Settling at ss_hot, code 0 (us)
     - READY after settling, least (us)
   * - 0
     - 1.402
     - 1.169
     - 0.233
   * - 8
     - 1.602
     - 1.372
     - 0.231
   * - 25
     - 2.452
     - 2.222
     - 0.231

The least margin is at ss_hot and code 0 in each case. ss_cold gives the same READY times and
ff_cold gives READY one cycle earlier.

Limits
------

The design misses the following, each with the run that shows it.

- At ss and 125 C the trimmed cutoff misses at either supply. At ss_hot it is 1.363 MHz with
  0.5 pF per side (F7), against 1.76 to 2.24 MHz, and at 1.98 V with high passives and code 6
  it misses as well, for the same cause; no project run gives that figure (C2 has no such
  crossing). Tail 1's drain sits below the pairs, whose gates are at the 0.9 V input common
  mode, so its headroom at ss and 125 C does not grow with VDDA. Tail 1 leaves saturation,
  more current no longer raises G, and at ss_hot the tuning loop stops 3.5% short of the end of
  its range. The cutoff is met at the other four corners and at every crossing of run C2 other
  than ss_hot (F7, C2).
- The tuning loop's tail current is up to 4.35% from its end value when READY rises at
  HOLD = 4 (F7, ss_cold and code 7), against the project's 2%, and four of the ten runs miss.
  The bias lines follow each step of x with their own time constants, which the 1 us between
  the clamps opening and READY does not fully cover. The output itself settles within the
  wake-up row at every corner.
- With the chopper running, the loop's feed sits 1.8 to 7.1% above the mean of its
  two static phases without mismatch (F7), and with 40 mismatch samples at tt what the chopper
  leaves of the master's offset has a sigma of 13.9% of the feed (T5), against the
  architecture's 1% for the loop's whole residual. Every AC figure here is taken with the
  chopper held in one phase, and so is the trim search.
- The loop's gain at 100 Hz is 47 to 57 dB at the four corners other than ss_hot against the
  architecture's 60 dB at DC, and its crossover spans 1.8:1 over those corners against 1.5:1
  (F7).
- The model bench finds no operating point for its node deck at ss_cold and code 7, where the
  VCP line's sink is out of saturation at -40 C and 1.62 V (F7). Codes 4 and 0 agree there.
- One transconductor, biased by the loop, gives -36.1 dBc of HD3 at ss_cold and code 4
  against -40 dBc (G4). The whole filter's HD3 row is met there, -41.1 dBc at worst (F7), but
  the stretch row (-46 dBc) is missed by one sample.
- The output noise from 10 kHz to 2 MHz is 275 to 920 uV rms over the corners
  (F7), against the 150 uV stretch row. At tt most of it comes from the CMC parts of the sinks.
- After a slow supply ramp with EN tied high, the core current at ss, 125 C, 1.62 V with low
  passives settles 5.40 us after VDDA reaches 90%, against 1 us (X1, schematic bias). At
  ss_cold and code 0 it takes 1.010 us (S2, schematic bias).
- At ss, 125 C, 1.62 V with low passives X sits 8.6 mV from VCM without mismatch (X1,
  extracted G), against 30 mV with mismatch. No mismatch run was made at that crossing.
- The VCCD current in power-down, with the clock running, is 16.7 uA at ss_hot against
  12.4 uA at tt (F7). In F2, before the sequencer drove CHOP and SMP, it was 11.9 and
  8.0 uA, and 5.3 uA of it at ss_hot was leakage of the hold buffers that the flow inserts,
  whose pfet_01v8_hvt the kit's ss model turns on (design notes, Sequencer). The share of the
  chopper's logic in the rise since was not measured apart. The row is reported only.
- The benches other than pd run the sequencer as its Verilator model through d_cosim, with its
  outputs through sky130_fd_sc_hd buffers. The gate-level netlist was run in the wake bench at
  tt alone (W1, before the loop), where READY came 2 ns earlier than with d_cosim.

Design
------

Each design equation comes with a table of its estimate from the schematic sizes and the
operating currents against the simulated figure. Unless noted, the operating points are those
of run D5 at tt and code 4.

Transconductor (stillwake_gm)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each transconductor has two nfet_01v8_lvt source-coupled pairs with separate tails. Pair 1
(M1, M2, 4.4/2 each) runs on tail MT1 (ten units of VBN, 100/1) and pair 2 (M3, M4, 2.64/2)
on tail MT2 (three units, 30/1). The pairs' drains are crossed, so pair 2 subtracts from
pair 1. The drains feed a folded cascode: fold sources MFP and MFN on VBP (40/1), cascodes MCP
and MCN on VCP, and n cascodes MNP and MNN on VCN over the sinks. Each sink is a fixed part on
VBN (MFSP and MFSN, 20/1), which carries most of the current, and a small part on CMC (MSP and
MSN, 2.25/0.5), through which the common-mode loop acts.

A differential pair in square law gives Δi = sqrt(β ISS) vd - (β^(3/2) / (8 sqrt(ISS))) vd^3,
with β = µCox W/L. With the outputs crossed, the linear terms of the two pairs subtract and so
do their cubic terms. The cubic terms cancel when the first line below holds, and the second
line is the transconductance that is left ("CMOS transconductance cell architectures", in
French, equations 1.11 to 1.15).

::

    (β1/β2)^(3/2) = (ISS1/ISS2)^(1/2)
    G = sqrt(β1 ISS1) - sqrt(β2 ISS2)

Pair 1 alone would have a3/a1 = -1/(8 Vov1^2), about -1.7 /V^2 here, which is what the second
pair takes away.

The cell does not meet the condition in square law (2.15 against 1.83 in the table). β2 was
chosen on the DC sweep at ss_cold, where the overdrives are lowest, and the real pairs depart
from square law so that the residual at tt is much smaller than the square law predicts. The
design notes give the sizing history.

For the estimate of G we take β of the core device MN1 from the constant-gm relation (see
Bias), β_MN1 = (1/R)^2 / (2 IU), and scale it by width, since every device here is an
nfet_01v8_lvt at L = 2 um.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Estimate
     - Simulated
   * - β1/β2
     - 1.667 (widths)
     -
   * - ISS1/ISS2
     - 3.33 (tail widths)
     - 3.25 (44.2 and 13.6 uA, D5)
   * - (β1/β2)^(3/2) against (ISS1/ISS2)^(1/2)
     - 2.15 against 1.83 (sizes), 1.80 (currents)
     -
   * - Vov1
     - 0.269 V
     - 0.266 V (VGS - VTH, D5)
   * - gm of M1, sqrt(β1 ISS1)
     - 165 uS
     - 150 uS (D5)
   * - gm of M3, sqrt(β2 ISS2)
     - 71 uS
     - 63 uS (D5)
   * - G
     - 94 uS
     - 86.9 uS (schematic, gm1 - gm3, D5), 84.1 uS (extracted, D3)
   * - a3/a1
     - -0.49 /V^2 (square law)
     - -0.047 /V^2 (extracted, D3)
   * - HD3 of one transconductor at 150 mV peak
     - -51 dBc (from a3/a1)
     - -72.4 dBc (extracted, D3)

The estimate of G is 12% above the extracted figure. With the core's simulated gm in place of
1/R (see Bias) it is 78 uS, 7% below, so the square law is only a guide at these overdrives.
Note that the small residual at tt does not hold at every corner. The transconductor's
own configuration gives a3/a1 of -0.675 /V^2 at ss_cold and +0.269 /V^2 at ff_hot (design
notes, Transconductor).

At tt tail 1 works at 0.141 V of VDS at code 4. It is 0.127 V above VDSAT at code 0 and 4 mV
below it at code 7 (D3), so the last trim step is smaller than the others (4.0% at tt against
about 5%), and at 125 C the top codes compress further (design notes, Cutoff).

.. figure:: stillwake_gm_layout.png

   The drawn transconductor, with both pairs in common centroid (``make layout-png``).

Bias (stillwake_bias)
~~~~~~~~~~~~~~~~~~~~~

The core is a cascoded constant-gm cell. MN1 (1.254/2) and MN2 (four times its width, MN2A
and MN2B) carry equal currents set by the p mirror MP3 and MP4, and MN2 has the resistor
string in its source. This forces

::

    gm_MN1 = 2 (1 - 1/sqrt(K)) / R = 1/R    (K = 4)
    IU = 2 (1 - 1/sqrt(K))^2 / (β_MN1 R^2)

so gm of the core, and with it every G, follows 1/R. The devices of the pairs share L and
flavour with MN1, which keeps G times R nearly constant over process. The resistor R is a
res_high_po string of eight segments (R7 down to R0) from RTOP. The control cell decodes
TRIM[2:0] into one of T0 to T7, which closes the switch from that tap to VSSA, so code 7 uses
R7 alone and code 0 the whole string. The cascodes MC1, MC2, MPC3 and MPC4 take their gates
from RN in the NG branch and RP in the PG branch.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - TRIM
     - R (kOhm, D5)
     - 1/R (uS)
     - gm of MN1 (uS, D5)
     - gm of MN1 times R
   * - 0
     - 33.2
     - 30.1
     - 25.5
     - 0.85
   * - 3
     - 26.8
     - 37.3
     - 31.1
     - 0.83
   * - 4
     - 25.0
     - 40.0
     - 33.3
     - 0.83
   * - 7
     - 19.0
     - 52.7
     - 43.8
     - 0.83

R includes the tap switch. The core's gm is 0.83/R rather than 1/R, mainly because the source of
MN2 sits 0.115 V above its body. The body effect raises its threshold, which acts as extra
resistance in its source. What matters for the trim is that gm times R stays within 2% from code
0 to code 7. G itself tracks less well at the top codes: G times R is 2.37 at code 0 and 1.91 at
code 7 on the schematic transconductor (D5), since tail 1 runs out of headroom.

The bias lines are copies of the core current IU. VBN is a diode (MBN3, three tail units,
30/1) fed with 3 IU from three PMOS copies of MP3 through a cascode on VCN. It carries the
gates of every tail, and three units rather than one keep its pole well above the tuning
loop's crossover. VBP is a PMOS diode fed by a copy of VBN (MBP1), so the fold sources and the sinks follow one chain. VCN and VCP are cascode replicas
on long triode devices (MCNT, MCPT) whose gates are the lines themselves, so each cascode
keeps a fixed multiple of its own Vov of headroom at every code and corner.

Three circuits act around the core. A start-up branch (MU0 to MU4, MI1 to MI3) pulls PG down
while the core is off and stops once MU2, a copy of MN1, conducts. The detector compares an
IU copy of MN1 (MK4) with half an IU copy of MP3 (MK1) and drives BIAS_OK through three
inverters, so its threshold is half the core's own current. MK7 holds it low while START is
high. The feed of every line is the scaled pair PGX and PCASX, which the tuning loop sets to
2 IU (1 + x), so all the lines scale together. While FC is high each line's diode gets seven
more IU branches at the same current density (the devices named MBNF, MBPF, MCNF and MCPF), so
the lines charge eight times faster (VBN, with three units of its own, 10/3 times) and do not
move when FC falls. The VBP and VCP branches sink into
copies of the core's NG, so they charge alongside VBN rather than after it. x is 0 during fast
charge, since the loop is held until the clamps open. In power-down MD1 to MD8 pull every NMOS line to
VSSA and every PMOS line to VDDA, so no branch conducts.

Tuning loop (stillwake_tune)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The constant-gm core holds the gm of one device, while G is gm1 - gm2 of two pairs at different
current densities, so G·R alone drifts by +7 and -12% over temperature. The tuning loop holds
G itself. A master input stage, built from the transconductor's own pairs and tails on VBN,
sees the DC voltage ΔV = IU·R_D between two Kelvin taps of a res_high_po string R_D. Its
output current G·ΔV is compared with a copy of IU, and the difference is integrated on C_T.
The integrator steers a pair whose tail is a copy of IU into the feed of every bias line
(PGX and PCASX), which carries 2 IU (1 + x). At lock

::

    G·IU·R_D = IU,   so   G = 1 / R_D(code)

and the cutoff follows 1/(R_D·C) alone. R_D(4) is 12.25 kOhm (81.6 uS), and TRIM picks taps
on R_D in the ratios of the core's string.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Sizes and role
   * - R_D string
     - res_high_po, 1.41 um wide as the core's string, taps 12.25 kOhm / (0.75 to 1.32) apart,
       middle held at VCM by a small OTA that sinks the string current
   * - Master
     - pair 1 (4.4/2) and pair 2 (2.64/2) with tails 100/1 and 30/1 on VBN, fold sources
       32/1 on VBP, cascodes on VCP and VCN, a mirror 40/2 as the integrator's load
   * - Choppers
     - input taps, fold nodes and mirror swapped on CK at CLK/8 (2.5 MHz); the two copies of
       IU swap between the string and the comparison on the same edges
   * - C_T
     - MIM 38 x 38 um (2.9 pF), held at VCM from EN until the clamps open
   * - Sample and hold
     - 1 um lvt switch with a half-size dummy and 0.8 pF, sampling C_T in the second clock
       cycle of each chopper half-period (SMP)
   * - Steering pair
     - lvt 20/1 pair, tail 2.4 IU, on top of 0.8 IU: x from -0.6 to +0.6

CLK is needed for the cutoff's accuracy as well as for the wake-up count. Without it the
chopper stays in one phase, and G carries the master's offset in full. With it, the offset is
meant to cancel on C_T; with mismatch the present chopper leaves a large part of it (Limits).

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 18 20

   * - Corner (F7)
     - Code
     - x, FC low
     - Margin, FC low / high (deg)
     - Crossover, FC low / high (kHz)
     - Chopped feed against the static loop
   * - tt
     - 4
     - -0.13
     - 59.5 / 71.8
     - 530 / 544
     - +3.0%
   * - ss_cold
     - 6
     - -0.22
     - 56.4 / 66.1
     - 514 / 537
     - +7.1%
   * - ss_cold
     - 4
     - -0.30
     - 60.1 / 70.3
     - 434 / 450
     - not run
   * - ff_hot
     - 0
     - -0.01
     - 67.1 / 83.2
     - 402 / 416
     - +2.4%
   * - ff_hot
     - 4
     - +0.67, range end
     - none
     - none
     - not run
   * - ff_cold
     - 0
     - -0.33
     - 58.5 / 70.6
     - 489 / 502
     - +1.8%
   * - ff_cold
     - 4
     - -0.19
     - 51.2 / 64.6
     - 710 / 734
     - not run
   * - ss_hot
     - 6
     - +0.46, range end
     - none
     - none
     - +0.1%, at the range end
   * - ss_hot
     - 4
     - +0.11
     - 79.4 / 93.1
     - 194 / 206
     - not run

The table is from run F7, on the loop's schematic with the four transconductors extracted.
The loop is opened between C_T and the sample-and-hold, and its gain is read there by double
injection, since C_T and the hold's 0.8 pF are impedances of the same order. Both the trimmed
code and the nominal code 4 are run. The margins include the hold's lag of half its 200 ns
period, which takes 26 deg at the highest crossover, 710 kHz at ff_cold and code 4 with FC
low, where the margin is least. At ss_hot the loop stops at the top of its range (3.5% left)
at the trimmed code, because tail 1 leaves saturation and more current no longer raises G, so
the cutoff there is 1.363 MHz. At ff_hot, code 4 sits at the top of the range as well. At the
other four corners the loop gain at 100 Hz is 47 to 57 dB, and at ss_hot and code 4 it is 34
to 37 dB. Every AC figure in this datasheet is taken with the chopper held in one phase. With
the chopper running, the lines' feed sits 1.8 to 7.1% higher, and G, which follows the feed
less than one for one, with it.

Biquad (stillwake_biquad)
~~~~~~~~~~~~~~~~~~~~~~~~~

Node X integrates G1 Vin - G2 Y - G4 X on C_X, and node Y integrates G3 X on C_Y. G2 feeds Y
back to X with its outputs crossed, and G4 has its input and crossed output both on X, so it
acts as a damping conductance. This gives

::

    Y/Vin = G1 G3 / (C_X C_Y s^2 + G4 C_Y s + G2 G3)
    f0 = sqrt(G2 G3 / (C_X C_Y)) / (2 pi) = G / (2 pi sqrt(C_X C_Y))
    Q  = sqrt(G2 G3 C_X / C_Y) / G4       = sqrt(C_X / C_Y)

with all four G equal, and a DC gain of G1/G2 = 1. C_Y = 2 C_X gives Q = 1/sqrt(2) and a
Butterworth response with its -3 dB frequency at f0. The capacitors are per side and to VSSA,
so the common mode sees the same capacitance as the differential signal. C_X is two 32 um
squares of cap_mim_m3_1 per side (stillwake_capx) with 20 fF of wiring, and C_Y is four
squares (stillwake_capy) with 15 fF of wiring and the 0.5 pF load.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity, tt, code 4
     - Estimate
     - Simulated
   * - G
     - 84.1 uS (D3)
     -
   * - C_X, C_Y per side
     - 4.16 pF, 8.81 pF (MIM at 2.00 fF/um^2 and 0.19 fF/um, wiring, load)
     -
   * - Q
     - 0.688
     - 0.703 (trim bench, D1)
   * - -3 dB frequency
     - 2.146 MHz (f0 2.209 MHz at that Q)
     - 2.132 MHz (trim bench, D1)

The estimate leaves out the device capacitances, which are larger at X (three transconductor
outputs and two inputs) than at Y (one output and one input). That is why the simulated Q is
closer to 1/sqrt(2) than C_Y/C_X of the MIM and load alone would give.

Common-mode feedback (stillwake_cmfb)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One cell senses each node, CMFB_X at X and CMFB_Y at Y. Pair A (MA1 on P, MA2 on VCM) and
pair B (MB1 on N, MB2 on VCM) each run on a tail of three VBN units. MA1 and MB1 share the
diode MP1, so for a common-mode rise v of P and N the current in MP1 rises by gm_A v, and no
current is drawn from the integrating node. MPM mirrors it four times onto CMC, where the
diode MND (sized as the CMC part of a sink) takes it, less the fixed current of MFX on VBN.
CMC drives the CMC parts of the sinks, MSP and MSN, of every transconductor whose output is on
that node: n = 3 at X (G1, G2 and G4) and n = 1 at Y (G3). A higher common mode thus makes the
sinks pull harder and brings the node back down.

With g_ND the conductance at CMC (MND's gm and the output conductances of MPM and MFX), C the
capacitance per side and g the common-mode conductance per side, the loop gain is

::

    T(0) = 4 n gm_A (gm_S / g_ND) / g
    f_u  = 4 n gm_A (gm_S / g_ND) / (2 pi C)

At Y, g is the output conductance g_o of G3 alone. At X it is 3 g_o plus the common-mode input
conductance of G4, whose inputs are on X. That conductance is (gds_MT1 + gds_MT2)/2 per side,
since a common-mode input moves the tails' drains, and tail 1 is close to the edge of
saturation. It dominates at X and explains why the X loop has far less DC gain than the Y
loop. The unity-gain frequency depends on the capacitance alone.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity, tt, code 4
     - Estimate
     - Simulated
   * - gm_A, gm_S, g_ND
     - 118.5, 94.4, 130.3 uS (D5)
     -
   * - g_o, (gds_MT1 + gds_MT2)/2
     - 0.115 uS (cascoded fold and sink, from gm and gds), 14.5 uS (D5)
     -
   * - X loop, T(0)
     - 69 (36.8 dB)
     - 105 (40.5 dB, D4)
   * - X loop, f_u
     - 39.4 MHz
     - 39.3 MHz (D4)
   * - Y loop, T(0)
     - 2990 (69.5 dB)
     - 6620 (76.4 dB, D4)
   * - Y loop, f_u
     - 6.2 MHz
     - 6.6 MHz (D4)

The phase margin is 61.3 degrees for the X loop and 86.8 degrees for the Y loop (D4). The X
loop's margin is set mostly by the poles at D1 and at CMC, a few times above its unity-gain
frequency (design notes, Common-mode feedback). The cmloop bench opens each loop with a voltage
source in series with the sensed lines, so its operating point is the closed filter's own.

Clamps and control (stillwake_clamp, stillwake_ctl)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each clamp connects P and N of its node to VCM while CLAMP is high, which includes all of
power-down, so the integrators start from zero when they are released. Each side has an
nfet_01v8_lvt of 36/0.25 in nine fingers, with its body on VCM in an isolated p-well so that
it conducts at mid-rail even at 1.62 V and -40 C, and a small pfet_01v8 on CLAMPB. X must be
held within 10 mV until CLAMP falls (project row clamp_hold). The wake bench gives at most
8.8 mV at ss_cold and code 7 (D1).

stillwake_ctl holds the VDDA inverter pairs that make EN and ENB, CLAMP and CLAMPB, and FC and
FCB for the bias cell and the clamps, and the 3-to-8 decoder of TRIM[2:0] into T0 to T7 for
the tap switches.

Sequencer (stillwake_seq)
~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer is a small SystemVerilog state machine (rtl/stillwake_seq.sv). EN and BIAS_OK
together form its reset, released through a two-flop synchroniser. BIAS_OK thus doubles as the
power-on reset: with EN tied high during a slow supply ramp the flops stay in reset until the
core runs, so READY cannot come up from a random state. It does not make READY mean a settled
output through the ramp: BIAS_OK trips at half the core current, which the core reaches far
below 1.62 V, so with EN tied high through a slow supply ramp READY can rise before the output
has settled. EN must rise once VDDA and VCCD are within their operating range. On the first
edge after release HOLD is read into the count, with a floor of four cycles, so FC never falls
before the bias lines are charged. The raw enable term also forces the outputs, so FC and CLAMP are high and READY is
low before any clock edge reaches the flops. In ngspice the logic is a Verilator library in
d_cosim, and each output reaches the analog core through a sky130_fd_sc_hd__buf_2 on VCCD. The
library gives out FC and CLAMP inverted, and the netlist inverts them back, because d_cosim
drives every output low until the model first runs.

From the release on, a 3-bit counter drives the tuning loop's chopper. CHOP is its top bit, a
square wave of eight clock periods (2.5 MHz). SMP is high for the second clock period of each
half of CHOP, so the sample-and-hold takes C_T's voltage 50 to 100 ns after each chopper edge.
In reset CHOP is low and SMP high, so the hold follows C_T, which the tuning loop holds at VCM.

With t_rel the second rising CLK edge after EN and BIAS_OK are both high and T the clock
period,

::

    t_FC    = t_rel + max(HOLD, 4) T
    t_CLAMP = t_FC + T
    t_READY = t_CLAMP + SETTLE T      (SETTLE = 20)

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Event after EN at tt, HOLD = 8 (us)
     - Estimate
     - Simulated (D1)
   * - Release (BIAS_OK at 0.057 us)
     - 0.150
     -
   * - FC falls
     - 0.550
     - 0.553
   * - CLAMP falls
     - 0.600
     - 0.603
   * - READY rises
     - 1.600
     - 1.602

The 2 to 3 ns left over are the clock's rise to half of VCCD, the flops and the output
buffers. SETTLE was set from the slowest corner's settling with margin. The least margin of
READY over settling is 0.231 us, at ss_hot and code 0 (D2).

Real-number model
-----------------

``model/stillwake.sv`` is a real-number SystemVerilog model of the macro for the records that
are too long for transistors: long spectra, sweeps of HOLD and input, and the sequencer's own
testbench. The module stillwake_analog_model holds the filter and the bias, and the module
stillwake wraps it with the RTL sequencer, so the wake-up timing comes from the same counts as
the silicon.

The model works in differential voltages, x = XP - XN and y = OUTP - OUTN. Each transconductor
drives a current G (v - A3 v^3 - TAU dv/dt) into one side per volt of its differential input,
where TAU stands for the phase lag of the folded cascode. The biquad's state equations are

::

    CX dx/dt = G1 u - G (y - TAU dy/dt) - G (x - TAU dx/dt) - 3 GO x
    CY dy/dt = G (x - TAU dx/dt) - GO y

with u the input and GO the output conductance of one transconductor, and the cubic term
applied to each input voltage. They are solved for dx/dt and dy/dt and integrated by
fourth-order Runge-Kutta at a fixed 1 ns step. G1's own lag only delays the response and is
left out. While CLAMP is high the clamps pull x and y to zero through GCLAMP_X and GCLAMP_Y. The
bias lines scale every G by a factor that starts at zero when EN rises and approaches one
exponentially, reaching 99% after T_BIAS while FC is high and after T_BIAS_SLOW while it is
low. BIAS_OK rises T_BIAS_OK after EN. The tuning loop holds G at G_START, its value at the
constant-gm point, while CLAMP is high, and then takes it to G exponentially, within 2% after
T_LOOP. The model reports its own f0 and Q from the
characteristic polynomial of the equations.

The quantities are per side, so G is half of the figure that gmdc prints (which counts the
current of both outputs), and CX and CY are half of the capacitance of one side.

Parameters
~~~~~~~~~~

The model bench (``benches/model.py``) takes every parameter from ngspice at the corner, on the
same netlists as the other benches (the extracted transconductor), for each of the codes 4, 0
and 7, with the bias lines set by the tuning loop. The values below are those of run F7 at tt
and code 4.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Parameter
     - tt, code 4
     - Block simulation
   * - G, A3
     - 39.83 uS, 0.103 /V^2
     - DC transfer of one transconductor, with its bias and its own CMFB cell, outputs shorted
       together, inputs at the common mode that X and Y have in the filter, fitted to fifth
       order within 150 mV. A3 is minus a3/a1 of gmdc.
   * - GO
     - 45.0 nS
     - Sweep of the same transconductor's differential output voltage.
   * - TAU
     - 0.462 ns
     - Phase of the same transconductor's short-circuit current at 2 MHz.
   * - CX, CY
     - 2.208, 4.467 pF
     - Admittance matrix of X and Y at 2 MHz in the biased filter with its 0.5 pF load, from
       AC currents into each node in turn. G4's own current is taken out of X's.
   * - GCLAMP_X, GCLAMP_Y
     - 5.67, 5.68 mS
     - Rise of the real part of X's and Y's admittance when CLAMP is high.
   * - T_BIAS_OK, T_BIAS, T_BIAS_SLOW
     - 41, 227, 563 ns
     - Transient of the analog blocks from power-down with the clamps on, which hold the tuning
       loop at its start: EN to BIAS_OK, and EN to VBN within 1 mV of its final value, with FC
       high and with FC low throughout.
   * - G_START
     - 41.36 uS
     - G as for G above, with CLAMP high, so the tuning loop is held at x = 0.
   * - T_LOOP
     - 274 ns
     - Transient of the analog blocks with FC and CLAMP falling as at HOLD = 4 and the chopper
       running: CLAMP's fall to VBN within 2 mV (about 2% of the tails' current) of its end
       value.

The bench then runs the model in Icarus with tones on the transistors' AC grid around the
model's f0, reads each tone's gain by a single-bin DFT, and takes the -3 dB frequency in the
same way as the trim bench does from the filter's AC, which it runs at the same corner and code.

Agreement
~~~~~~~~~

Cutoff of the model against the transistors with 0.5 pF per side (run F7). The row
model_cutoff allows 5%.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Code 4, transistors / model (MHz)
     - Code 0 (MHz)
     - Code 7 (MHz)
   * - tt
     - 2.0177 / 2.0176 (-0.005%)
     - 1.5058 / 1.5055 (-0.019%)
     - 2.4882 / 2.4967 (+0.342%)
   * - ss_cold
     - 1.6218 / 1.6212 (-0.038%)
     - 1.2015 / 1.2029 (+0.116%)
     - no operating point
   * - ff_hot
     - 2.1708 / 2.1767 (+0.273%)
     - 1.8805 / 1.8806 (+0.003%)
     - 1.6746 / 1.7161 (+2.475%)
   * - ss_hot
     - 1.4903 / 1.4908 (+0.033%)
     - 1.1324 / 1.1326 (+0.012%)
     - 1.1823 / 1.2091 (+2.272%)
   * - ff_cold
     - 2.7188 / 2.7180 (-0.031%)
     - 2.0209 / 2.0203 (-0.029%)
     - 3.6192 / 3.6196 (+0.010%)

The largest errors are at code 7 and 125 C, where the tuning loop is at the end of its range,
tail 1 is in triode and G depends on the input common mode more than elsewhere. At ss_cold and
code 7 the bench finds no operating point for its node deck (Limits), so the row has no value
there and stands in signoff/pending. Without TAU the model read 0.7 to 1.0% low everywhere
(design notes, Model).

The model's HD3 and wake-up time beside the transistors' follow. No row holds them. The
transistors' HD3 is the mean of the hd3 bench's five mismatch samples at each corner, and their
settling comes from the wake bench, both in run F7. The model has no mismatch, and its
distortion is the cubic term alone.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 21 21

   * - Corner
     - HD3, code 4, transistors mean / worst (dBc)
     - HD3, code 4, model (dBc)
     - Settling, code 0, transistors / model (us)
     - Settling, code 7, transistors / model (us)
   * - tt
     - -70.4 / -65.0
     - -78.2
     - 0.946 / 1.177
     - 1.090 / 0.922
   * - ss_cold
     - -46.3 / -41.1
     - -52.1
     - 0.884 / 1.550
     - 0.801 / no value
   * - ff_hot
     - -62.5 / -55.6
     - -74.4
     - 0.847 / 1.051
     - 0.814 / 0.866
   * - ss_hot
     - -65.8 / -63.3
     - -69.2
     - 1.185 / 1.414
     - 1.317 / 1.002
   * - ff_cold
     - -61.8 / -54.6
     - -75.2
     - 0.747 / 1.012
     - 0.620 / 0.816

The model's HD3 lies 3.4 (ss_hot) to 13.4 dB (ff_cold) below the transistors' mean, which also
holds the samples' mismatch; at ss_cold, where A3 is largest (1.56 /V^2), it is 5.8 dB below.
Settling differs by up to 0.67 us (ss_cold, code 0). The model takes G from G_START to G along
one exponential within T_LOOP, while on the transistors the bias lines follow each step of x
with their own time constants (design notes, Tuning loop, Settling), so the two disagree in
both directions. That was not analysed further, and no row holds it.

The sequencer's testbench runs the RTL with this model at the parameters of tt and code 4 and
of ss_hot and code 0, and checks at HOLD = 0, 8 and 31 that READY never rises before the
model's output has entered its 2% band for good.

The model does not hold the common mode, noise, mismatch, the output swing limit or
distortion other than the cubic term, and it holds one corner and code per set of parameters.

A planted fault, tests/faults/clamp_body_ground.patch, puts the bodies of the clamps' lvt nfets
on VSSA instead of VCM. At ss_cold the model bench then reads GCLAMP_X at 0.16 mS instead of
1.74 mS, and the model holds X at 37 mV instead of 3.2 mV before the clamps open (code 4, run
K1). On the transistors the wake bench reads 56.9 mV at ss_cold against the clamp_hold row's
10 mV, and the fault checks of runs F2 and F3 count it as caught.

Runs
----

D1 to D6 were made on commit 6813c59, outside CI. D5 and D6 are decks that signoff wrote in
D1 to D4, changed as described and run again in ngspice with the same cells and signoff's
settings (its .spiceinit). The changed decks were not kept.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - What was run
     - Used for
   * - D1
     - ``signoff sim signoff/stillwake.toml trim hd3 wake noise --corner tt,ss_cold,ff_hot``
       on commit 6813c59
     - plots, trim table, wake-up timing, Q and cutoff
   * - D2
     - ``signoff sim signoff/stillwake.toml wake --corner ss_hot,ff_cold`` on commit 6813c59
     - wake-up timing
   * - D3
     - ``signoff sim signoff/stillwake_gm.toml gmdc --corner tt`` on commit 6813c59
     - G, a3/a1 and HD3 of the extracted transconductor, tail headroom
   * - D4
     - ``signoff sim signoff/stillwake.toml cmloop bias_lines --corner tt`` on commit 6813c59
     - CM loop gain, unity-gain frequency and phase margin (from cmloop_x.txt and
       cmloop_y.txt)
   * - D5
     - The gmdc deck of D3 with its analyses replaced by an operating point at codes 0, 3, 4
       and 7 that prints the currents, gm and gds of the schematic transconductor and of the
       bias core, and the cmloop deck of D4 with the same for both CMFB cells
     - operating points behind the estimates
   * - D6
     - The wake deck of D1 and D2 with HOLD = 0 and with HOLD = 25 at tt, ss_cold, ss_hot and
       ff_cold, measured by ``benches/post.py wake``
     - HOLD range
   * - F2
     - ``signoff run signoff/stillwake.toml`` on commit 89f6c10
     - results, limits, the model's agreement, and the plots (``make plots``)
   * - G2
     - ``signoff run signoff/stillwake_gm.toml`` on commit 89f6c10
     - the transconductor's own rows, DRC and LVS
   * - F3
     - ``signoff run signoff/stillwake.toml`` on commit 85a9736, in CI (``.ci/run`` on a fresh
       clone)
     - the plots (``make plots``) and the figures that sections name it for
   * - G3
     - ``signoff run signoff/stillwake_gm.toml`` on commit 85a9736, in the same CI run
     - the transconductor's own rows biased by the loop, DRC and LVS
   * - F7
     - ``signoff run signoff/stillwake.toml`` on commit 2256270, in a fresh clone outside CI
     - results, the tuning loop's table, the trim table, limits and the model's parameters and
       agreement, with VBN's diode at three tail units
   * - G4
     - ``signoff run signoff/stillwake_gm.toml`` on commit 2256270, after F7 in the same clone
     - the transconductor's own rows, DRC and LVS
   * - H1
     - ``signoff sim signoff/stillwake.toml hd3 --corner ss_cold,ff_hot,ss_hot,ff_cold --samples 5
       -j 2`` on commit de8630e
     - HD3 with mismatch at the corners other than tt
   * - M1
     - ``signoff sim signoff/stillwake.toml cmout --corner ss_cold,ff_hot,ss_hot,ff_cold --samples
       10 -j 3`` on commit de8630e
     - CM output error with mismatch at the corners other than tt
   * - C2
     - ``signoff sim benches/crossings/crossings.toml trim -j 3`` on commit de8630e
     - the trimmed cutoff at the crossings, with the loop
   * - S1
     - ``signoff sim signoff/stillwake.toml startup --at code=0 --corner
       ss_cold,tt,ff_hot,ss_hot,ff_cold -j 2`` on commit de8630e
     - start-up at code 0, with the loop
   * - T5
     - ``make tune-mismatch40 SWEEP_JOBS=3`` on commit de8630e, stopped during ss_cold
       (22 of 40 samples run there); ff_hot from the same command at ff_hot alone
     - the tuning loop's offset and chopped residual with mismatch
   * - K1
     - ``signoff sim signoff/stillwake.toml model --corner ss_cold,tt`` on commit 31a2403 with
       tests/faults/clamp_body_ground.patch applied
     - the planted clamp fault in the model's parameters
   * - W1
     - ``make wake-gates`` on commit 215bf3c (design notes, Runs outside CI)
     - wake at tt with the gate-level sequencer
   * - C1
     - ``make crossings`` on commit b0620e6
     - limits at the crossings of the ranges
   * - S0
     - ``signoff sim signoff/stillwake.toml startup --at code=0`` on commit f255ac5
     - start-up at code 0
   * - X1
     - ``signoff sim benches/crossings/crossings.toml startup cmout --corner
       ss_hot_low_passives -j 2`` on commit 2256270
     - start-up and CM output at ss, 125 C, 1.62 V with low passives
   * - S2
     - ``signoff sim signoff/stillwake.toml startup --at code=0 --corner
       ss_cold,tt,ff_hot,ss_hot,ff_cold -j 3`` on commit 2256270
     - start-up at code 0, with VBN's diode at three tail units
