* noise density of a 1 kohm, 1 MHz rc low-pass
* Writes noise.txt here: ngspice -b noise.sp

vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.155p

.control
set num_threads=1
noise v(out) vin dec 50 10k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
