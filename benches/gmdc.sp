stillwake gmdc: DC transfer of one transconductor at codes 4 and 7
* The outputs are held at 0.9 V, so the sweep reads the differential output current. CMC comes
* from a CMFB cell on the held outputs, as in the filter.
.include $ROOT/netlist/stillwake_biquad.spice
* control, bias and CMFB; signoff drops these copies where its library lists the cells
.include $ROOT/build/xschem/gm_fixtures.spice

vdda vdda 0 {vdd}
vref vcm_src 0 0.9
rref vcm_src vcm 200

vhi hi_src 0 {vdd}
vlo lo_src 0 0
ren hi_src en 1k
rcl lo_src clamp_in 1k
rfc lo_src fc_in 1k
* code 4 first, then code 7 by alterparam and reset, so that code 7 starts from a fresh
* operating point (an op straight after an alter did not converge at ss_cold)
.param code7 = 0
vtrim0 trim0 0 {code7*vdd}
vtrim1 trim1 0 {code7*vdd}
vtrim2 trim2 0 {vdd}

xctl vdda 0 en clamp_in fc_in trim0 trim1 trim2 ena enb clamp clampb fc fcb
+ t0 t1 t2 t3 t4 t5 t6 t7 stillwake_ctl
xbias vdda 0 ena enb fc fcb t0 t1 t2 t3 t4 t5 t6 t7 vbn vbp vcn vcp bias_ok stillwake_bias

vid vid 0 0
esrcp inp vcm_src vid 0 0.5
esrcn inn vcm_src vid 0 -0.5
xg inp inn outp outn cmc vbn vbp vcp vcn vdda 0 stillwake_gm
xcm outp outn enb vcm cmc vbn vdda 0 stillwake_cmfb
vholdp outp 0 0.9
vholdn outn 0 0.9

.control
op
let tail1_vds_v = v(xg.s1)
let tail2_vds_v = v(xg.s2)
print tail1_vds_v tail2_vds_v
dc vid -0.3 0.3 2m
let iout = i(vholdp) - i(vholdn)
wrdata gmdc_code4.txt iout

alterparam code7 = 1
reset
op
let tail1_vds_code7_v = v(xg.s1)
let tail2_vds_code7_v = v(xg.s2)
print tail1_vds_code7_v tail2_vds_code7_v
dc vid -0.3 0.3 2m
let iout = i(vholdp) - i(vholdn)
wrdata gmdc_code7.txt iout
.endc
.end
