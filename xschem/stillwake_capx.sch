v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by make_caps.sh} -40 -230 0 0 0.3 0.3 {}
T {C_X: two 32 um squares a side, 4.2 pF, the cutoff at code 4 near 2.03 MHz at tt} -40 -200 0 0 0.3 0.3 {}
T {Bottom plate (c1, metal3) on VSSA} -40 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=P}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l3 lab=P}
C {devices/lab_pin.sym} 150 30 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 1 {name=l5 lab=N}
C {devices/lab_pin.sym} 0 180 0 1 {name=l6 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 150 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 120 0 1 {name=l7 lab=N}
C {devices/lab_pin.sym} 150 180 0 1 {name=l8 lab=VSSA}
C {devices/iopin.sym} 1300 -100 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 1300 -70 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 1300 -40 0 0 {name=p3 lab=VSSA}
