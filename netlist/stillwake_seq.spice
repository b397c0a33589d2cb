* stillwake_seq: wake-up sequencer in d_cosim, outputs buffered on VCCD

.subckt stillwake_seq EN BIAS_OK CLK HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 FC CLAMP READY CHOP SMP VCCD VSSD

* Inputs, threshold at half of VCCD
* d_cosim hands the first node of a vector to the MSB of the wrapper's port, so the order here is
* EN BIAS_OK CLK HOLD4 ... HOLD0 for pins_in[7:0].
a_inputs [%vd(EN VSSD) %vd(BIAS_OK VSSD) %vd(CLK VSSD) %vd(HOLD4 VSSD) %vd(HOLD3 VSSD) %vd(HOLD2 VSSD)
+ %vd(HOLD1 VSSD) %vd(HOLD0 VSSD)]
+ [en_d bias_ok_d clk_d hold4_d hold3_d hold2_d hold1_d hold0_d] seq_threshold
.model seq_threshold adc_bridge in_low={vccd/2} in_high={vccd/2}

* Logic
* The Verilator library keeps its state in static storage, so a deck holds one instance of this cell at most.
* FC, CLAMP and SMP come out of the library inverted, so that they are high from the operating point on.
a_logic [en_d bias_ok_d clk_d hold4_d hold3_d hold2_d hold1_d hold0_d]
+ [~fc_d ~clamp_d ready_d chop_d ~smp_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq/stillwake_seq.so"

* Flop outputs at VCCD levels
a_outputs [fc_d clamp_d ready_d chop_d smp_d]
+ [%vd(fc_q VSSD) %vd(clamp_q VSSD) %vd(ready_q VSSD) %vd(chop_q VSSD) %vd(smp_q VSSD)] seq_level
.model seq_level dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=200p t_fall=200p

* Output buffers
x_fc_buffer fc_q VSSD VSSD VCCD VCCD FC sky130_fd_sc_hd__buf_2
x_clamp_buffer clamp_q VSSD VSSD VCCD VCCD CLAMP sky130_fd_sc_hd__buf_2
x_ready_buffer ready_q VSSD VSSD VCCD VCCD READY sky130_fd_sc_hd__buf_2
x_chop_buffer chop_q VSSD VSSD VCCD VCCD CHOP sky130_fd_sc_hd__buf_2
x_smp_buffer smp_q VSSD VSSD VCCD VCCD SMP sky130_fd_sc_hd__buf_2

.ends stillwake_seq
