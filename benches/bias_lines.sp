stillwake bias line levels and unit currents at trim codes 0, 4 and 7
* supplies and controls
va vdda 0 {vdd}
vprobe vprobe 0 {vdd}
ven en_in 0 {vdd}
vcl cl_in 0 0
vfc fc_in 0 0
vt0 tr0 0 0
vt1 tr1 0 0
vt2 tr2 0 {vdd}
rt0 tr0 trim0 1k
rt1 tr1 trim1 1k
rt2 tr2 trim2 1k
xctl vdda 0 en_in cl_in fc_in trim0 trim1 trim2 en enb clamp clampb fc fcb
+ t0 t1 t2 t3 t4 t5 t6 t7 stillwake_ctl
xbias vdda 0 en enb fc fcb t0 t1 t2 t3 t4 t5 t6 t7 vbn vbp vcn vcp ok stillwake_bias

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
set num_threads=1

* code 0, then 4, then 7
foreach code 0 4 7
  if $code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
  end
  if $code = 4
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = $&v(vdda)
  end
  if $code = 7
    alter vt0 dc = $&v(vdda)
    alter vt1 dc = $&v(vdda)
    alter vt2 dc = $&v(vdda)
  end
  op
  let tail_ua = i(vtail) / -1u
  let fold_ua = i(vfold) / 10u
  let ncas_v = v(nsrc)
  let pcas_v = v(vdda) - v(psrc)
  let idd_ua = i(va) / -1u
  echo "vbn_v_c$code = $&v(vbn)"
  echo "tail_ua_c$code = $&tail_ua"
  echo "vbp_v_c$code = $&v(vbp)"
  echo "fold_ua_c$code = $&fold_ua"
  echo "vcn_v_c$code = $&v(vcn)"
  echo "ncas_source_v_c$code = $&ncas_v"
  echo "vcp_v_c$code = $&v(vcp)"
  echo "pcas_drop_v_c$code = $&pcas_v"
  echo "idda_ua_c$code = $&idd_ua"
end
.endc
.end
