stillwake wake: settling of the whole macro after EN at trim codes 0 and 7, 200 mV differential DC in, HOLD = 4
.include $ROOT/netlist/stillwake_core.spice
.include $ROOT/netlist/stillwake_seq.spice

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vref vcm_src 0 0.9
rref vcm_src vcm 200

* 20 MHz clock, 1 ns edges
vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_src clk 100

* EN at 0.5 us; HOLD = 4, the shortest count and so the least time for the bias and the tuning loop
* before the clamps open; TRIM = code, 0 and then 7
.param code = 0
.param hold = 4
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren en_src en 1k
vhi hi_src 0 {vccd}
vlo lo_src 0 0
vhold0 hold0_src 0 {vccd * (hold - 2 * floor(hold / 2))}
vhold1 hold1_src 0 {vccd * (floor(hold / 2) - 2 * floor(hold / 4))}
vhold2 hold2_src 0 {vccd * (floor(hold / 4) - 2 * floor(hold / 8))}
vhold3 hold3_src 0 {vccd * (floor(hold / 8) - 2 * floor(hold / 16))}
vhold4 hold4_src 0 {vccd * floor(hold / 16)}
rh0 hold0_src hold0 1k
rh1 hold1_src hold1 1k
rh2 hold2_src hold2 1k
rh3 hold3_src hold3 1k
rh4 hold4_src hold4 1k
vtrim0 trim0_src 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_src 0 {vdd * floor(code / 4)}
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k

* 200 mV differential DC, present before EN
vinp inp_src 0 1.0
vinn inn_src 0 0.8
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdda 0 vccd 0 inp inn outp outn vcm en clk hold0 hold1 hold2 hold3 hold4 trim0 trim1 trim2 ready
+ stillwake_core

xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
save v(outp) v(outn) v(ready) v(en) v(xdut.xanalog.xp) v(xdut.xanalog.xn) v(xdut.clamp)
* FC and BIAS_OK for the datasheet's timing
save v(xdut.fc) v(xdut.bias_ok)
* tail 1 of the tuning loop's master, the transconductor's own device on VBN: it carries what
* each transconductor's tail 1 carries, and its cell stays a schematic when stillwake_gm is drawn
save @m.xdut.xanalog.xlines.xtune.xmt1.msky130_fd_pr__nfet_01v8[id]

* A zero optran step turns off ngspice's transient fallback, so a failed operating point
* stops the run rather than starting it from an unsettled transient.
optran 1 1 1 0 1u 0

* code 0
tran 5n 6.5u 0 5n
let vout = v(outp) - v(outn)
let vx = v(xdut.xanalog.xp) - v(xdut.xanalog.xn)
wrdata wake_code0.txt vout v(en) v(ready) vx v(xdut.clamp)
wrdata wake_sequence_code0.txt v(xdut.fc) v(xdut.bias_ok)
let tail = @m.xdut.xanalog.xlines.xtune.xmt1.msky130_fd_pr__nfet_01v8[id]
wrdata wake_loop_code0.txt tail v(ready)

* code 7
alterparam code = 7
reset
* reset drops the saved device vector, and a new save list replaces the old one
save v(outp) v(outn) v(ready) v(en) v(xdut.xanalog.xp) v(xdut.xanalog.xn) v(xdut.clamp)
save v(xdut.fc) v(xdut.bias_ok)
save @m.xdut.xanalog.xlines.xtune.xmt1.msky130_fd_pr__nfet_01v8[id]
tran 5n 6.5u 0 5n
let vout = v(outp) - v(outn)
let vx = v(xdut.xanalog.xp) - v(xdut.xanalog.xn)
wrdata wake_code7.txt vout v(en) v(ready) vx v(xdut.clamp)
wrdata wake_sequence_code7.txt v(xdut.fc) v(xdut.bias_ok)
let tail = @m.xdut.xanalog.xlines.xtune.xmt1.msky130_fd_pr__nfet_01v8[id]
wrdata wake_loop_code7.txt tail v(ready)

.endc
.end
