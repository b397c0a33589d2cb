stillwake noise: integrated differential output noise, 10 kHz to 2 MHz
* An estimate from .noise at the operating point with the clamps open and the clock stopped, so the
* tuning loop's chopper stands in one phase. ngspice has no periodic noise analysis.
.include $ROOT/netlist/stillwake_analog.spice
* ngspice's own sparse solver: its noise analysis does not run under KLU
.option sparse

vdda vdda 0 {vdd}
vref vcm_src 0 0.9
rref vcm_src vcm 200

vhi hi_src 0 {vdd}
vlo lo_src 0 0
ren hi_src en 1k
rcl lo_src clamp_in 1k
rfc lo_src fc_in 1k
rch lo_src chop_in 1k
rsm hi_src smp_in 1k
rt0 lo_src trim0 1k
rt1 lo_src trim1 1k
rt2 hi_src trim2 1k

* differential input through 1 kohm a side
vid vid 0 dc 0 ac 1
esrcp inp_src vcm_src vid 0 0.5
esrcn inn_src vcm_src vid 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdda 0 inp inn outp outn vcm en clamp_in fc_in trim0 trim1 trim2 bias_ok chop_in smp_in stillwake_analog

xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.control
* a zero optran step turns off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 1u 0
noise v(outp, outn) vid dec 20 10k 2meg
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
* the density, kept in the run folder for the datasheet's noise curve; the figure above is
* ngspice's own integral over the same band
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
