stillwake noise at one trim code: a short deck for the tests of opdeck's --codes and --outputs
* The stand-in ngspice scales its noise density by 1 + code/100, so each code's file differs.
.param code = 4
vdda vdda 0 {vdd}
vid vid 0 dc 0 ac 1
rload vid 0 1k

.control
noise v(vid) vid dec 20 10k 2meg
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
