* 1 MHz and 18 MHz tones through a 1 MHz rc low-pass
* Writes tone1_*.txt and tone18_*.txt here: ngspice -b tones.sp

v1 in1 0 sin(0 0.2 1meg)
r1 in1 out1 1k
c1 out1 0 159.155p
v18 in18 0 sin(0 0.2 18meg)
r18 in18 out18 1k
c18 out18 0 159.155p

.control
set num_threads=1
tran 10n 3u 0 10n
wrdata tone1_in.txt v(in1)
wrdata tone1_out.txt v(out1)
tran 2.5n 2u 0 2.5n
wrdata tone18_in.txt v(in18)
wrdata tone18_out.txt v(out18)
.endc
.end
