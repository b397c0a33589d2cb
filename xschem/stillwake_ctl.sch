v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stillwake control} -1000 -300 0 0 0.6 0.6 {}
T {Every pfet is 0.35 um long: at 0.15 um one off pfet leaks 15 to 220 nA at ff, 125 C.} -60 -200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1000 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -1000 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -1000 80 0 0 {name=p3 lab=EN_IN}
C {devices/ipin.sym} -1000 120 0 0 {name=p4 lab=CLAMP_IN}
C {devices/ipin.sym} -1000 160 0 0 {name=p5 lab=FC_IN}
C {devices/ipin.sym} -1000 200 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} -1000 240 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -1000 280 0 0 {name=p8 lab=TRIM2}
C {devices/opin.sym} -1000 320 0 0 {name=p9 lab=EN}
C {devices/opin.sym} -1000 360 0 0 {name=p10 lab=ENB}
C {devices/opin.sym} -1000 400 0 0 {name=p11 lab=CLAMP}
C {devices/opin.sym} -1000 440 0 0 {name=p12 lab=CLAMPB}
C {devices/opin.sym} -1000 480 0 0 {name=p13 lab=FC}
C {devices/opin.sym} -1000 520 0 0 {name=p14 lab=FCB}
C {devices/opin.sym} -1000 560 0 0 {name=p15 lab=T0}
C {devices/opin.sym} -1000 600 0 0 {name=p16 lab=T1}
C {devices/opin.sym} -1000 640 0 0 {name=p17 lab=T2}
C {devices/opin.sym} -1000 680 0 0 {name=p18 lab=T3}
C {devices/opin.sym} -1000 720 0 0 {name=p19 lab=T4}
C {devices/opin.sym} -1000 760 0 0 {name=p20 lab=T5}
C {devices/opin.sym} -1000 800 0 0 {name=p21 lab=T6}
C {devices/opin.sym} -1000 840 0 0 {name=p22 lab=T7}
T {re-drivers} -60 -100 0 0 0.4 0.4 {}
T {CLAMP_IN and FC_IN come from VCCD buffers; VCCD is within 0.1 V of VDDA, so the first pfet stays off} -60 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEN1P L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN_IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {input stage: one pin load} -60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MEN1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=EN_IN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MEN2P L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {output stage: the power-down switches of the whole macro, under 1 ns} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MEN2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCL1P L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=CLAMP_IN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MCL1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=CLAMP_IN}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCL2P L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {CLAMP and CLAMPB drive the clamp transmission gates of X and Y} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MCL2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l29 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 920 230 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 200 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MFC1P L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=FC_IN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MFC1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=FC_IN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MFC2P L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l43 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {FC and FCB reach only the fast-charge switches of the bias} 1440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MFC2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {trim literals} 1740 -100 0 0 0.4 0.4 {}
T {TRIMnB is the complement and TRIMnD the re-driven true level; each drives four NOR inputs} 1740 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT0BP L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l50 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l51 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MT0BN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l53 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l54 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MT0DP L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l58 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l59 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MT0DN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l61 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l62 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MT1BP L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l67 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MT1BN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l69 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l70 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MT1DP L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l74 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l75 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MT1DN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l77 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l78 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MT2BP L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l82 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l83 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MT2BN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l85 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l86 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MT2DP L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l90 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l91 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MT2DN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l93 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l94 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {3-to-8 decoder} -60 480 0 0 0.4 0.4 {}
T {Tk is a NOR of the three literals that differ from code k; the series pfets are three times the nfet width} -60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MD0P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=NOR0A}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MD0P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l101 sig_type=std_logic lab=NOR0A}
C {devices/lab_pin.sym} -20 800 0 0 {name=l102 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 20 830 0 1 {name=l103 sig_type=std_logic lab=NOR0B}
C {devices/lab_pin.sym} 20 800 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MD0P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l105 sig_type=std_logic lab=NOR0B}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l106 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l107 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MD0N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l109 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l110 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MD0N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MD0N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l117 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l118 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l120 sig_type=std_logic lab=VSSA}
T {code 0} -60 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MD1P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 600 0 0 {name=l122 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 320 630 0 1 {name=l123 sig_type=std_logic lab=NOR1A}
C {devices/lab_pin.sym} 320 600 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MD1P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l125 sig_type=std_logic lab=NOR1A}
C {devices/lab_pin.sym} 280 800 0 0 {name=l126 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 320 830 0 1 {name=l127 sig_type=std_logic lab=NOR1B}
C {devices/lab_pin.sym} 320 800 0 1 {name=l128 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MD1P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l129 sig_type=std_logic lab=NOR1B}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l130 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l131 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MD1N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l133 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l134 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MD1N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l137 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l138 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l139 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l140 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MD1N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l141 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l142 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l144 sig_type=std_logic lab=VSSA}
T {code 1} 240 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MD2P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l145 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 600 0 0 {name=l146 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 620 630 0 1 {name=l147 sig_type=std_logic lab=NOR2A}
C {devices/lab_pin.sym} 620 600 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MD2P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l149 sig_type=std_logic lab=NOR2A}
C {devices/lab_pin.sym} 580 800 0 0 {name=l150 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 620 830 0 1 {name=l151 sig_type=std_logic lab=NOR2B}
C {devices/lab_pin.sym} 620 800 0 1 {name=l152 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MD2P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l153 sig_type=std_logic lab=NOR2B}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l154 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l155 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MD2N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l157 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l158 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l159 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l160 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MD2N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l161 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l162 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l163 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l164 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MD2N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l165 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l166 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l167 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l168 sig_type=std_logic lab=VSSA}
T {code 2} 540 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MD3P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l169 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 600 0 0 {name=l170 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 920 630 0 1 {name=l171 sig_type=std_logic lab=NOR3A}
C {devices/lab_pin.sym} 920 600 0 1 {name=l172 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MD3P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l173 sig_type=std_logic lab=NOR3A}
C {devices/lab_pin.sym} 880 800 0 0 {name=l174 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 920 830 0 1 {name=l175 sig_type=std_logic lab=NOR3B}
C {devices/lab_pin.sym} 920 800 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MD3P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l177 sig_type=std_logic lab=NOR3B}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l178 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l179 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l180 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MD3N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l181 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l182 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l183 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l184 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MD3N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l185 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l186 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l187 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l188 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MD3N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l189 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l190 sig_type=std_logic lab=TRIM2D}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l191 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l192 sig_type=std_logic lab=VSSA}
T {code 3} 840 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MD4P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l193 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l194 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l195 sig_type=std_logic lab=NOR4A}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l196 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MD4P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l197 sig_type=std_logic lab=NOR4A}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l198 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l199 sig_type=std_logic lab=NOR4B}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l200 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MD4P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l201 sig_type=std_logic lab=NOR4B}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l202 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l203 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l204 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MD4N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l205 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l206 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l207 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l208 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MD4N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l209 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l210 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l211 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l212 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MD4N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l213 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l214 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l215 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l216 sig_type=std_logic lab=VSSA}
T {code 4, nominal} 1140 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MD5P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l217 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l218 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l219 sig_type=std_logic lab=NOR5A}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l220 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MD5P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l221 sig_type=std_logic lab=NOR5A}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l222 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l223 sig_type=std_logic lab=NOR5B}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l224 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MD5P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l225 sig_type=std_logic lab=NOR5B}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l226 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l227 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l228 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MD5N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l229 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l230 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l231 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l232 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MD5N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l233 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l234 sig_type=std_logic lab=TRIM1D}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l235 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l236 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MD5N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l237 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l238 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l239 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l240 sig_type=std_logic lab=VSSA}
T {code 5} 1440 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MD6P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l241 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l242 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l243 sig_type=std_logic lab=NOR6A}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l244 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MD6P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l245 sig_type=std_logic lab=NOR6A}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l246 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l247 sig_type=std_logic lab=NOR6B}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l248 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MD6P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l249 sig_type=std_logic lab=NOR6B}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l250 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l251 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l252 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MD6N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l253 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l254 sig_type=std_logic lab=TRIM0D}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l255 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l256 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MD6N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l257 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l258 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l259 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l260 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MD6N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l261 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l262 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l263 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l264 sig_type=std_logic lab=VSSA}
T {code 6} 1740 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MD7P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l265 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l266 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l267 sig_type=std_logic lab=NOR7A}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l268 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MD7P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l269 sig_type=std_logic lab=NOR7A}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l270 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l271 sig_type=std_logic lab=NOR7B}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l272 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MD7P0 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l273 sig_type=std_logic lab=NOR7B}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l274 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l275 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l276 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MD7N0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l277 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l278 sig_type=std_logic lab=TRIM0B}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l279 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l280 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MD7N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l281 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l282 sig_type=std_logic lab=TRIM1B}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l283 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l284 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MD7N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l285 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l286 sig_type=std_logic lab=TRIM2B}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l287 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l288 sig_type=std_logic lab=VSSA}
T {code 7} 2040 1640 0 0 0.15 0.15 {}
T {wire loads} 2640 480 0 0 0.4 0.4 {}
T {10 fF on the control lines that run to the other cells, 3 fF on each tap line} 2640 520 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2700 620 0 0 {name=C1 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 2700 610 0 0 {name=l289 sig_type=std_logic lab=EN}
C {devices/parax_cap.sym} 2800 620 0 0 {name=C2 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 2800 610 0 0 {name=l290 sig_type=std_logic lab=ENB}
C {devices/parax_cap.sym} 2900 620 0 0 {name=C3 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 2900 610 0 0 {name=l291 sig_type=std_logic lab=CLAMP}
C {devices/parax_cap.sym} 3000 620 0 0 {name=C4 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 3000 610 0 0 {name=l292 sig_type=std_logic lab=CLAMPB}
C {devices/parax_cap.sym} 3100 620 0 0 {name=C5 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 3100 610 0 0 {name=l293 sig_type=std_logic lab=FC}
C {devices/parax_cap.sym} 3200 620 0 0 {name=C6 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 3200 610 0 0 {name=l294 sig_type=std_logic lab=FCB}
C {devices/parax_cap.sym} 2700 720 0 0 {name=C7 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 2700 710 0 0 {name=l295 sig_type=std_logic lab=T0}
C {devices/parax_cap.sym} 2800 720 0 0 {name=C8 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 2800 710 0 0 {name=l296 sig_type=std_logic lab=T1}
C {devices/parax_cap.sym} 2900 720 0 0 {name=C9 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 2900 710 0 0 {name=l297 sig_type=std_logic lab=T2}
C {devices/parax_cap.sym} 3000 720 0 0 {name=C10 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 3000 710 0 0 {name=l298 sig_type=std_logic lab=T3}
C {devices/parax_cap.sym} 3100 720 0 0 {name=C11 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 3100 710 0 0 {name=l299 sig_type=std_logic lab=T4}
C {devices/parax_cap.sym} 3200 720 0 0 {name=C12 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 3200 710 0 0 {name=l300 sig_type=std_logic lab=T5}
C {devices/parax_cap.sym} 3300 720 0 0 {name=C13 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 3300 710 0 0 {name=l301 sig_type=std_logic lab=T6}
C {devices/parax_cap.sym} 3400 720 0 0 {name=C14 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 3400 710 0 0 {name=l302 sig_type=std_logic lab=T7}
