stillwake pd: supply currents in power-down, clock running
.include $ROOT/netlist/stillwake_core.spice
.include $ROOT/build/seq/stillwake_seq_gates.spice

* supplies through 0 V sensors
vdda vdda_src 0 {vdd}
vsense_a vdda_src vdda 0
vccd vccd_src 0 {vccd}
vsense_d vccd_src vccd 0
vref vcm_src 0 0.9
rref vcm_src vcm 200

* 20 MHz clock keeps running in power-down
vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_src clk 100

* EN low; HOLD = 8; TRIM = 7, the code with the lowest resistance
vlo lo_src 0 0
ren lo_src en 1k
vhi hi_src 0 {vccd}
rh0 lo_src hold0 1k
rh1 lo_src hold1 1k
rh2 lo_src hold2 1k
rh3 hi_src hold3 1k
rh4 lo_src hold4 1k
vtrim trim_src 0 {vdd}
rt0 trim_src trim0 1k
rt1 trim_src trim1 1k
rt2 trim_src trim2 1k

* inputs at common mode
rinp vcm_src inp 1k
rinn vcm_src inn 1k

xdut vdda 0 vccd 0 inp inn outp outn vcm en clk hold0 hold1 hold2 hold3 hold4 trim0 trim1 trim2 ready
+ stillwake_core

xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
save i(vsense_a) i(vsense_d)

* A zero optran step turns off ngspice's transient fallback, so a failed operating point
* stops the run rather than starting it from an unsettled transient.
optran 1 1 1 0 1u 0

tran 1n 2u 0 2n
meas tran idda avg i(vsense_a) from=1u to=2u
meas tran iccd avg i(vsense_d) from=1u to=2u

* A reversed or bypassed sensor reads zero or less. Such a current is not printed, so that
* its row fails instead of meeting its maximum.
if idda > 0
  let idda_ua = idda * 1e6
  print idda_ua
else
  echo "pd: VDDA current $&idda A is not positive"
end
if iccd > 0
  let iccd_ua = iccd * 1e6
  print iccd_ua
else
  echo "pd: VCCD current $&iccd A is not positive"
end
.endc
.end
