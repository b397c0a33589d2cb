stillwake function: 1 MHz and 18 MHz tones through the whole macro after READY at one trim code
.include $ROOT/netlist/stillwake_core.spice
.include $ROOT/netlist/stillwake_seq.spice

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vref vcm_src 0 0.9
rref vcm_src vcm 200

* 20 MHz clock, 1 ns edges, through the driver's resistance
vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_src clk 100

* EN at 0.5 us; HOLD = 8; TRIM = code, which benches/function.py sets to the corner's trimmed code
.param code = 4
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren en_src en 1k
vhi hi_src 0 {vccd}
vlo lo_src 0 0
rh0 lo_src hold0 1k
rh1 lo_src hold1 1k
rh2 lo_src hold2 1k
rh3 hi_src hold3 1k
rh4 lo_src hold4 1k
vtrim0 trim0_src 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_src 0 {vdd * floor(code / 4)}
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k

* 100 mV peak differential at 1 MHz plus 100 mV peak at 18 MHz, 1 kohm a side
vtone1 tone1 0 sin(0 50m 1meg)
vtone2 tone2 0 sin(0 50m 18meg)
esrcp inp_src vcm_src vol='v(tone1) + v(tone2)'
esrcn inn_src vcm_src vol='-v(tone1) - v(tone2)'
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdda 0 vccd 0 inp inn outp outn vcm en clk hold0 hold1 hold2 hold3 hold4 trim0 trim1 trim2 ready
+ stillwake_core

* next stage, 0.5 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
save v(inp) v(inn) v(outp) v(outn) v(ready) v(en) v(vccd)

* A zero optran step turns off ngspice's transient fallback, so a failed operating point
* stops the run rather than starting it from an unsettled transient.
optran 1 1 1 0 1u 0

tran 2n 8u 0 2n
let half_vccd = v(vccd)[0] / 2
meas tran ready_s when v(ready)=$&half_vccd rise=1
let window_start = ready_s + 1u
if window_start > 4u
  echo "function: READY at $&ready_s s leaves less than 4 us of tone"
  quit 1
end
let ready_us = ready_s * 1e6
print ready_us
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata function_in.txt vin
wrdata function_out.txt vout
.endc
.end
