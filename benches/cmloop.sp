stillwake cmloop: loop gain of the X and Y common-mode loops
* Each loop is opened at the gates of its CMFB pair by a voltage source in series with each
* sensed line, both driven in phase (common-mode injection). The gates draw no current, so
* T = -v(node) / v(gate side) is the loop gain, and at DC the loop stays closed, so the
* operating point is the filter's own. Two copies of the filter are used, one opened at X and
* one at Y, so that the other loop stays closed.
.include $ROOT/netlist/stillwake_lines.spice
.include $ROOT/netlist/stillwake_biquad.spice
* ngspice's own sparse solver here, not KLU: with KLU the direct operating point of this deck
* fails at ss_cold.
.option sparse

vdda vdda 0 {vdd}
vref vcm_src 0 0.9
rref vcm_src vcm 200
rinp vcm_src inp 1k
rinn vcm_src inn 1k

* enabled, clamps open, no fast charge, TRIM = 4
vhi hi_src 0 {vdd}
vlo lo_src 0 0
ren hi_src en 1k
rcl lo_src clamp_in 1k
rfc lo_src fc_in 1k
rt0 lo_src trim0 1k
rt1 lo_src trim1 1k
rt2 hi_src trim2 1k

* the tuning loop closed, its chopper in one phase
rch lo_src chop_in 1k
rsm hi_src smp_in 1k
xlines vdda 0 vcm en clamp_in fc_in trim0 trim1 trim2 chop_in smp_in ena enb clamp clampb fc fcb
+ bias_ok vbn vbp vcn vcp ct ct stillwake_lines

* copy 1, opened at X
xbqa inp inn xpa xna outpa outna vcm cmcxa cmcya vbn vbp vcp vcn clamp clampb vdda 0 stillwake_biquad
xcmxa sxpa sxna enb vcm cmcxa vbn vdda 0 stillwake_cmfb
xcmya outpa outna enb vcm cmcya vbn vdda 0 stillwake_cmfb
vtxp sxpa xpa dc 0 ac 1
vtxn sxna xna dc 0 ac 1
xloadpa outpa 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadna outna 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

* copy 2, opened at Y
xbqb inp inn xpb xnb outpb outnb vcm cmcxb cmcyb vbn vbp vcp vcn clamp clampb vdda 0 stillwake_biquad
xcmxb xpb xnb enb vcm cmcxb vbn vdda 0 stillwake_cmfb
xcmyb soutpb soutnb enb vcm cmcyb vbn vdda 0 stillwake_cmfb
vtyp soutpb outpb dc 0 ac 1
vtyn soutnb outnb dc 0 ac 1
xloadpb outpb 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadnb outnb 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
* a zero optran step turns off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 1u 0
ac dec 40 1e3 1e9
let tx = -(v(xpa) + v(xna)) / (v(sxpa) + v(sxna))
let ty = -(v(outpb) + v(outnb)) / (v(soutpb) + v(soutnb))
wrdata cmloop_x.txt tx
wrdata cmloop_y.txt ty
.endc
.end
