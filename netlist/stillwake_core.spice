* stillwake_core: the whole macro, analog blocks and the wake-up sequencer
* The deck includes one view of stillwake_seq beside this file: the d_cosim model in
* netlist/stillwake_seq.spice or the gate-level netlist in build/seq/stillwake_seq_gates.spice.
.include stillwake_analog.spice

.subckt stillwake_core VDDA VSSA VCCD VSSD INP INN OUTP OUTN VCM EN CLK
+ HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 TRIM0 TRIM1 TRIM2 READY
xanalog VDDA VSSA INP INN OUTP OUTN VCM EN CLAMP FC TRIM0 TRIM1 TRIM2 BIAS_OK CHOP SMP stillwake_analog
xseq EN BIAS_OK CLK HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 FC CLAMP READY CHOP SMP VCCD VSSD stillwake_seq

* sequencer outputs routed across to the control cell, estimated
cwfc FC VSSA 10f
cwcl CLAMP VSSA 10f
cwok BIAS_OK VSSA 10f
cwch CHOP VSSA 10f
cwsm SMP VSSA 10f
.ends stillwake_core
