stillwake gmdc: DC transfer, gain and headroom of one transconductor at one trim code
* The outputs are held at 0.9 V, so the sweep reads the differential output current. CMC comes
* from a CMFB cell on the held outputs, as in the filter.
.include $ROOT/netlist/stillwake_biquad.spice
* control, bias, CMFB and tuning loop; signoff drops these copies where its library lists the cells
.include $ROOT/build/xschem/gm_fixtures.spice

vdda vdda 0 {vdd}
vref vcm_src 0 0.9
rref vcm_src vcm 200

vhi hi_src 0 {vdd}
vlo lo_src 0 0
ren hi_src en 1k
rcl lo_src clamp_in 1k
rfc lo_src fc_in 1k
.param code = 4
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * floor(code / 4)}

xctl vdda 0 en clamp_in fc_in trim0 trim1 trim2 ena enb clamp clampb fc fcb
+ t0 t1 t2 t3 t4 t5 t6 t7 lo_src hi_src ck ckb smp stillwake_ctl
xbias vdda 0 ena enb fc fcb t0 t1 t2 t3 t4 t5 t6 t7 vbn vbp vcn vcp bias_ok ng pcasx stillwake_bias

* the tuning loop closed, its chopper held in one phase, so G is the loop's at the corner
xtune ena enb bias_ok smp t0 t1 t2 t3 t4 t5 t6 t7 ng pcasx ct vdda 0 clampb ck ckb vcm vbn vbp vcp vcn ct
+ stillwake_tune

vid vid 0 0
* Nothing else stamps vid, which only drives the E sources' inputs, and KLU refuses a node set on
* a node without a matrix element of its own: this resistor gives it one for the settled rerun.
rvid vid 0 1meg
esrcp inp vcm_src vid 0 0.5
esrcn inn vcm_src vid 0 -0.5
xg inp inn outp outn cmc vbn vbp vcp vcn vdda 0 stillwake_gm
xcm outp outn enb vcm cmc vbn vdda 0 stillwake_cmfb
vholdp outp 0 0.9
vholdn outn 0 0.9

* schematic copy for headroom
* An extraction keeps no device names, so each cascode's and tail's VDS - VDSAT is read on
* this copy of the schematic transconductor, with the same inputs, lines and held outputs.
* The extraction holds capacitance only, so its operating point is the schematic's.
.include $ROOT/build/xschem/gm_schematic.spice
xgs inp inn outps outns cmc vbn vbp vcp vcn vdda 0 stillwake_gm_sch
vholdps outps 0 0.9
vholdns outns 0 0.9

.control
* A zero optran step turns off ngspice's transient fallback, so a failed operating point
* stops the run rather than starting it from an unsettled transient.
optran 1 1 1 0 1u 0

op
* A failed operating point leaves its vectors empty, and each sweep below would then try again at
* every point, so the run stops here for the bench's next solver setting.
let solved = 1 + 0 * v(xg.s1)
if solved = 1
  echo "gmdc: operating point found"
else
  echo "gmdc: no operating point, the sweeps are not run"
  quit 1
end
let tail1_vds_v = v(xg.s1)
let tail2_vds_v = v(xg.s2)
print tail1_vds_v tail2_vds_v

* VDS - VDSAT on the P side (the N side mirrors it); ngspice gives both as magnitudes for a pfet
let margin = @m.xgs.xmfp.msky130_fd_pr__pfet_01v8[vds] - @m.xgs.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
echo "fold_margin_v = $&margin"
let margin = @m.xgs.xmcp.msky130_fd_pr__pfet_01v8[vds] - @m.xgs.xmcp.msky130_fd_pr__pfet_01v8[vdsat]
echo "pcas_margin_v = $&margin"
let margin = @m.xgs.xmnp.msky130_fd_pr__nfet_01v8[vds] - @m.xgs.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
echo "ncas_margin_v = $&margin"
let margin = @m.xgs.xmfsp.msky130_fd_pr__nfet_01v8[vds] - @m.xgs.xmfsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "sink_margin_v = $&margin"
let margin = @m.xgs.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xgs.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "cmc_sink_margin_v = $&margin"
let margin = @m.xgs.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xgs.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
echo "tail1_margin_v = $&margin"
let margin = @m.xgs.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xgs.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
echo "tail2_margin_v = $&margin"

* G from a 4 mV input step, go from a 20 mV differential step of the held outputs
dc vid -2m 2m 2m
let iout = i(vholdp) - i(vholdn)
let g_small = (iout[2] - iout[0]) / 4m * 1e6
set g_text = "$&g_small"
* A higher held output takes current from the output node, so go is minus the slope.
dc vholdp 0.89 0.91 0.02
let iout = i(vholdp) - i(vholdn)
let go_small = -(iout[1] - iout[0]) / 20m * 1e6
let gain = $g_text / go_small
echo "g_small_us = $g_text"
echo "go_us = $&go_small"
echo "gain_dc = $&gain"

* static curve
dc vid -0.3 0.3 2m
let iout = i(vholdp) - i(vholdn)
wrdata gmdc.txt iout
.endc
.end
