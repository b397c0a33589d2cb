stillwake cmout: common modes of X and Y after wake-up, with mismatch
.include $ROOT/netlist/stillwake_core.spice
.include $ROOT/netlist/stillwake_seq.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vref vcm_src 0 0.9
rref vcm_src vcm 200

vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 24n 50n)
rclk clk_src clk 100

* EN at 0.5 us; HOLD = 8; TRIM = code, set by the command to the one the corner's process gets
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

* inputs at common mode
rinp vcm_src inp 1k
rinn vcm_src inn 1k

xdut vdda 0 vccd 0 inp inn outp outn vcm en clk hold0 hold1 hold2 hold3 hold4 trim0 trim1 trim2 ready
+ stillwake_core

xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
* a zero optran step turns off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 1u 0
save v(xdut.xanalog.xp) v(xdut.xanalog.xn) v(outp) v(outn) v(ready) v(vccd)
tran 5n 4u 0 10n
let half_vccd = v(vccd)[0] / 2
meas tran ready_s when v(ready)=$&half_vccd rise=1
meas tran xp avg v(xdut.xanalog.xp) from=3.5u to=4u
meas tran xn avg v(xdut.xanalog.xn) from=3.5u to=4u
meas tran yp avg v(outp) from=3.5u to=4u
meas tran yn avg v(outn) from=3.5u to=4u
if ready_s > 3.5u
  echo "cmout: READY at $&ready_s s, after the averaging window starts"
  quit 1
end
let x_cm_mv = ((xp + xn) / 2 - 0.9) * 1e3
let y_cm_mv = ((yp + yn) / 2 - 0.9) * 1e3
let vcm_err_mv = abs(x_cm_mv)
if abs(y_cm_mv) > vcm_err_mv
  let vcm_err_mv = abs(y_cm_mv)
end
print x_cm_mv y_cm_mv vcm_err_mv
.endc
.end
