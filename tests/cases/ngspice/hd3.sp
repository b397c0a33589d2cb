* 100 kHz differential sine, 150 mV peak, with a 1% third harmonic
* Writes hd3_names.txt here: ngspice -b hd3.sp

vfp p pm sin(0.9 75m 100k)
vtp pm 0 sin(0 0.75m 300k)
vfn n nm sin(0.9 -75m 100k)
vtn nm 0 sin(0 -0.75m 300k)
rp p 0 1meg
rn n 0 1meg

.control
set num_threads=1
tran 100n 50u 0 100n
set wr_vecnames
wrdata hd3_names.txt v(p) v(n)
.endc
.end
