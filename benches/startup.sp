stillwake bias start-up bench
.include $ROOT/netlist/stillwake_lines.spice
* trim code 4 unless a row sets another
.param code = 4

* supplies
va vdda_a 0 {vdd}
vb vdda_b 0 pwl(0 0 100u {vdd})
vca vccd_a 0 {vccd}
bpd_a pd_a 0 v=-i(va)
ecb vccd_b 0 vdda_b 0 {vccd/vdd}

* case a: wake from power-down at 1 us, FC high until 0.4 us after EN
ven_a en_a0 0 pwl(0 0 1u 0 1.001u {vdd})
vfc_a fc_a0 0 pwl(0 {vccd} 1.4u {vccd} 1.401u 0)
vcl_a cl_a0 0 pwl(0 {vccd} 1.45u {vccd} 1.451u 0)
ren_a en_a0 en_a 1k
rfc_a fc_a0 fc_a 1k
rcl_a cl_a0 cl_a 1k
vtr0_a trs0_a 0 {vdd * (code - 2 * floor(code / 2))}
vtr1_a trs1_a 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtr2_a trs2_a 0 {vdd * floor(code / 4)}
rt0_a trs0_a tr0_a 1k
rt1_a trs1_a tr1_a 1k
rt2_a trs2_a tr2_a 1k
vref vcm 0 0.9
* the tuning loop's chopper clock of 8 cycles and its sample pulse, as the sequencer drives them
* once released, 20 MHz cycles with 1 ns edges
vch_a ch_a0 0 pulse(0 {vccd} 1.35u 1n 1n 199n 400n)
vsm_a sm_a0 0 pulse(0 {vccd} 1.2u 1n 1n 49n 200n)
rch_a ch_a0 ch_a 1k
rsm_a sm_a0 sm_a 1k
xlines_a vdda_a 0 vcm en_a cl_a fc_a tr0_a tr1_a tr2_a ch_a sm_a ena enba clampa clampba fca fcba
+ ok_a vbn_a vbp_a vcn_a vcp_a ct_a ct_a stillwake_lines

* case b: VDDA ramps in 100 us with EN tied high, FC falls 0.4 us after 90 %
bfc_b fc_b1 0 v=v(vccd_b)*(1-min(max((time-90.4u)/1n,0),1))
ren_b vdda_b en_b 1k
rfc_b fc_b1 fc_b 1k
rcl_b vccd_b cl_b 1k
etr0_b trs0_b 0 vdda_b 0 {code - 2 * floor(code / 2)}
etr1_b trs1_b 0 vdda_b 0 {floor(code / 2) - 2 * floor(code / 4)}
etr2_b trs2_b 0 vdda_b 0 {floor(code / 4)}
rt0_b trs0_b tr0_b 1k
rt1_b trs1_b tr1_b 1k
rt2_b trs2_b tr2_b 1k
vpul_b pul_b 0 pulse(0 1 90.6u 1n 1n 199n 400n)
bch_b ch_b1 0 v=v(vccd_b)*v(pul_b)
rch_b ch_b1 ch_b 1k
rsm_b vccd_b sm_b 1k
xlines_b vdda_b 0 vcm en_b cl_b fc_b tr0_b tr1_b tr2_b ch_b sm_b enb_ enbb clampb_ clampbb fcb_ fcbb
+ ok_b vbn_b vbp_b vcn_b vcp_b ct_b ct_b stillwake_lines

* line loads: tails on VBN, fold sources on VBP, cascodes on VCN and VCP
.subckt lineload vdda vbn vbp vcn vcp
ebld vld 0 vdda 0 1
xtail vld vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=800 nf=80
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xfold 0 vbp vld vld sky130_fd_pr__pfet_01v8 L=1 W=280 nf=70
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
ecns cns 0 vdda 0 {0.25/vdd}
xncas vld vcn cns 0 sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
ecps cps 0 vdda 0 {1-0.3/vdd}
xpcas 0 vcp cps vld sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=24
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends
xload_a vdda_a vbn_a vbp_a vcn_a vcp_a lineload
xload_b vdda_b vbn_b vbp_b vcn_b vcp_b lineload

.control
* a zero optran step turns off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 1u 0
set num_threads=1
tran 2n 110u 0 10n

* core current
* The drop across the resistor from NCAS to NG carries the whole left branch
* of the core, so it is read instead of a device current.
let ia = v(xlines_a.xbias.ncas) - v(xlines_a.ng)
let ib = v(xlines_b.xbias.ncas) - v(xlines_b.ng)
let last = length(time) - 1
let ia_end = ia[last]
let ib_end = ib[last]

* Both cores must be running at the end, at the same current: a core that never started
* would stay inside any band around its own zero and read as settled at once.
let ratio_b = ib_end / ia_end
* A running core drops 43 mV or more across RN (the least is ss_cold, code 0); a core that
* never started, almost nothing. The threshold is about half the least.
if ia_end < 0.02
  echo "startup: core of case a not running at the end ($&ia_end V across RN)"
  quit 1
end
if abs(ratio_b - 1) gt 0.02
  echo "startup: core current after the slow ramp is $&ratio_b of the one woken from power-down"
  quit 1
end

* last time outside 2 %, from EN rising (a) and from VDDA at 90 % (b)
let out_a = abs(ia - ia_end) gt 0.02 * abs(ia_end)
let out_b = abs(ib - ib_end) gt 0.02 * abs(ib_end)
let late_a = vecmax(out_a * (time - 1u)) / 1u
let late_b = vecmax(out_b * (time - 90u)) / 1u
let settle_a = (late_a + abs(late_a)) / 2
let settle_b = (late_b + abs(late_b)) / 2
let settle = settle_a * (settle_a ge settle_b) + settle_b * (settle_b gt settle_a)

let vdda_end = v(vdda_a)[last]
let half = vdda_end / 2
set half = $&half
meas tran ok_rise when v(ok_a)=$half rise=1 from=1u
meas tran pd_avg avg v(pd_a) from=0.2u to=0.9u
let bias_ok = (ok_rise - 1u) / 1u
let idda_pd = pd_avg / 1n
let vbn_end = v(vbn_a)[last]
let vbp_end = v(vbp_a)[last]
let vcn_end = v(vcn_a)[last]
let vcp_end = v(vcp_a)[last]

echo "ia_end_v = $&ia_end"
echo "ib_end_v = $&ib_end"
echo "settle_a_us = $&settle_a"
echo "settle_b_us = $&settle_b"
echo "settle_us = $&settle"
echo "bias_ok_us = $&bias_ok"
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
echo "vcn_v = $&vcn_end"
echo "vcp_v = $&vcp_end"
echo "idda_pd_na = $&idda_pd"

* tuning loop of case a: the feed lines' scale 1 + x from the drops across RPX (2 IU (1 + x), two RP
* in parallel) and RP (IU), and the last time x is more than 0.02 from its mean over the last 2 us
let x = (v(xlines_a.xbias.pgx) - v(xlines_a.pcasx)) / (v(xlines_a.xbias.pg) - v(xlines_a.xbias.pcas)) - 1
meas tran x_end avg x from=8u to=10u
let x_out = abs(x - x_end) gt 0.02
let x_late = vecmax(x_out * (time - 1u) * (time lt 10u)) / 1u
echo "loop_settle_us = $&x_late"
echo "loop_x = $&x_end"
.endc
.end
