* 1 us rc responses to steps at 1 us and a 10 us pulse
* Writes step_up.txt, step_down.txt and pulse.txt here: ngspice -b steps.sp

vup sup 0 pulse(0 1 1u 1n 1n 1 2)
rup sup up 1k
cup up 0 1n
vdown sdown 0 pulse(1 0 1u 1n 1n 1 2)
rdown sdown down 1k
cdown down 0 1n
vpulse spulse 0 pulse(0 1 1u 1n 1n 10u 100u)
rpulse spulse pulse 1k
cpulse pulse 0 1n

.control
set num_threads=1
tran 50n 20u 0 50n
wrdata step_up.txt v(up)
wrdata step_down.txt v(down)
wrdata pulse.txt v(pulse)
.endc
.end
