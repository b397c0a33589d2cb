* ac layouts of wrdata, differential 2 MHz butterworth and a two-pole loop
* Writes ac_*.txt and loop.txt here: ngspice -b ac.sp

* rlc low-pass, Q = sqrt(L/C)/R = 0.7071
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac 0.5 180
rap ap lap 112.54
lap lap outp 6.3326u
cap outp 0 1n
ran an lan 112.54
lan lan outn 6.3326u
can outn 0 1n

* loop gain 1000 / ((1 + s/1k) (1 + s/1M))
vloop loopin 0 dc 0 ac 1
eloop1 l1 0 loopin 0 1000
rloop1 l1 p1 1k
cloop1 p1 0 159.155n
eloop2 l2 0 p1 0 1
rloop2 l2 loop 1k
cloop2 loop 0 159.155p

.control
set num_threads=1
ac dec 20 10k 100meg
wrdata ac_paired.txt v(outp) v(outn)
wrdata loop.txt v(loop)
set wr_vecnames
wrdata ac_paired_names.txt v(outp) v(outn)
set wr_singlescale
wrdata ac_single_names.txt v(outp) v(outn)
unset wr_vecnames
wrdata ac_single.txt v(outp) v(outn)
.endc
.end
