stillwake bias line levels and unit currents at one trim code
.include $ROOT/netlist/stillwake_lines.spice
* supplies and controls
va vdda 0 {vdd}
vprobe vprobe 0 {vdd}
ven en_in 0 {vdd}
vcl cl_in 0 0
vfc fc_in 0 0
.param code = 4
vt0 tr0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 tr1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 tr2 0 {vdd * floor(code / 4)}
rt0 tr0 trim0 1k
rt1 tr1 trim1 1k
rt2 tr2 trim2 1k
* lines with the tuning loop closed, its chopper in one phase
vref vcm 0 0.9
vch ch_in 0 0
vsm sm_in 0 {vdd}
xlines vdda 0 vcm en_in cl_in fc_in trim0 trim1 trim2 ch_in sm_in en enb clamp clampb fc fcb
+ ok vbn vbp vcn vcp ct ct stillwake_lines

* unit probes
* Each line drives one unit of what it biases in the filter: a tail at 0.2 V,
* a fold source (ten fingers) 0.3 V below VDDA, and the two cascodes fed with
* three units from those probes.
vtail tail 0 0.2
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
vfold fold 0 {vdd-0.3}
xfold fold vbp vprobe vprobe sky130_fd_pr__pfet_01v8 L=1 W=40 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
fncas 0 nsrc vtail 3
xncas vprobe vcn nsrc 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
fpcas 0 psrc vfold 0.3
xpcas 0 vcp psrc vprobe sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

.control
* a zero optran step turns off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 1u 0
op
let tail_ua = i(vtail) / -1u
let fold_ua = i(vfold) / 10u
let ncas_v = v(nsrc)
let pcas_v = v(vdda) - v(psrc)
let idd_ua = i(va) / -1u
echo "vbn_v = $&v(vbn)"
echo "tail_ua = $&tail_ua"
echo "vbp_v = $&v(vbp)"
echo "fold_ua = $&fold_ua"
echo "vcn_v = $&v(vcn)"
echo "ncas_source_v = $&ncas_v"
echo "vcp_v = $&v(vcp)"
echo "pcas_drop_v = $&pcas_v"
echo "idda_ua = $&idd_ua"
.endc
.end
