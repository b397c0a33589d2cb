stillwake power: active supply power after READY
.include $ROOT/netlist/stillwake_core.spice
.include $ROOT/netlist/stillwake_seq.spice

* supplies through 0 V sensors
vdda vdda_src 0 {vdd}
vsense_a vdda_src vdda 0
vccd vccd_src 0 {vccd}
vsense_d vccd_src vccd 0
vref vcm_src 0 0.9
rref vcm_src vcm 200

vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_src clk 100

* EN at 0.5 us; HOLD = 8; TRIM = 4
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren en_src en 1k
vhi hi_src 0 {vccd}
vlo lo_src 0 0
rh0 lo_src hold0 1k
rh1 lo_src hold1 1k
rh2 lo_src hold2 1k
rh3 hi_src hold3 1k
rh4 lo_src hold4 1k
vtrim trim_src 0 {vdd}
rt0 lo_src trim0 1k
rt1 lo_src trim1 1k
rt2 trim_src trim2 1k

* 100 mV peak differential at 1 MHz
vtone tone 0 sin(0 50m 1meg)
esrcp inp_src vcm_src vol='v(tone)'
esrcn inn_src vcm_src vol='-v(tone)'
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdda 0 vccd 0 inp inn outp outn vcm en clk hold0 hold1 hold2 hold3 hold4 trim0 trim1 trim2 ready
+ stillwake_core

xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
* a zero optran step turns off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 1u 0
save i(vsense_a) i(vsense_d) v(ready) v(vccd) v(vdda)
tran 2n 4u 0 5n
let half_vccd = v(vccd)[0] / 2
meas tran ready_s when v(ready)=$&half_vccd rise=1
meas tran idda avg i(vsense_a) from=3u to=4u
meas tran iccd avg i(vsense_d) from=3u to=4u
if ready_s > 3u
  echo "power: READY at $&ready_s s, after the 3 us window start"
  quit 1
end
let pdd_mw = (idda * v(vdda)[0] + iccd * v(vccd)[0]) * 1e3
let pdda_mw = idda * v(vdda)[0] * 1e3
print pdd_mw pdda_mw
.endc
.end
