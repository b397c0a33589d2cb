stillwake hd3: third harmonic of a 300 mVpp differential 100 kHz tone at the nominal code
.include $ROOT/netlist/stillwake_analog.spice
.option reltol=1e-4

vdda vdda 0 {vdd}
vref vcm_src 0 0.9
rref vcm_src vcm 200

* wake-up as the sequencer runs it: EN at 0.5 us, fast charge and clamps until 0.9 us; TRIM = 4
* Starting from power-down keeps the operating point simple; the filter has settled long before
* the measured window, the two tone periods from 10 to 30 us.
vhi hi_src 0 {vdd}
vlo lo_src 0 0
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vcl cl_src 0 pwl(0 {vdd} 0.9u {vdd} 0.901u 0)
vfc fc_src 0 pwl(0 {vdd} 0.9u {vdd} 0.901u 0)
ren en_src en 1k
rcl cl_src clamp_in 1k
rfc fc_src fc_in 1k
* chopper clock of 8 cycles and its sample pulse, as the sequencer drives them once released,
* 20 MHz cycles with 1 ns edges
vch ch_src 0 pulse(0 {vdd} 0.75u 1n 1n 199n 400n)
vsm sm_src 0 pulse(0 {vdd} 0.6u 1n 1n 49n 200n)
rch ch_src chop_in 1k
rsm sm_src smp_in 1k
rt0 lo_src trim0 1k
rt1 lo_src trim1 1k
rt2 hi_src trim2 1k

* 150 mV peak differential at 100 kHz, 1 kohm a side
vtone tone 0 sin(0 75m 100k)
esrcp inp_src vcm_src tone 0 1
esrcn inn_src vcm_src tone 0 -1
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdda 0 inp inn outp outn vcm en clamp_in fc_in trim0 trim1 trim2 bias_ok chop_in smp_in stillwake_analog

xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
* a zero optran step turns off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 1u 0
save v(outp) v(outn)
tran 10n 30u 0 20n
let vout = v(outp) - v(outn)
meas tran y_offset avg vout from=10u to=30u
let y_offset_mv = y_offset * 1e3
print y_offset_mv
wrdata hd3.txt vout
.endc
.end
