v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fold sources, 10 units of VBP each: (I1 + I2)/2 plus 3.5 units for the sinks} -40 -520 0 0 0.3 0.3 {}
T {Cascodes, W/L 16 keeps VSG low so VCP stays above VSSA at ss_cold} -40 -330 0 0 0.3 0.3 {}
T {Sinks split: two VBN units at L = 1 carry most of the current with little mismatch and flicker noise; the CMC part has 3 fingers, as the CMFB diode, at L = 0.5 for the CMC pole} -40 120 0 0 0.3 0.3 {}
T {Pair 1, lvt W/L 2.2 at the density of the bias core, 22 uA a side at tt} 760 -260 0 0 0.3 0.3 {}
T {Pair 2 crossed, beta1/beta2 1.67 with I1/I2 3.33, chosen on the gmdc sweep} 1160 -230 0 0 0.3 0.3 {}
T {L = 2 in both pairs for offset; 2.4/2 kept out of the lvt bins that fail} 1160 -200 0 0 0.3 0.3 {}
T {Tails, 10 and 3 units of VBN, Vdsat under 0.08 V} 760 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MFP L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=FP}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MFN L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=FN}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MCP L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l9 lab=FP}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 lab=VCP}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MCN L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=FN}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=VCP}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=VCN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 lab=SP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l23 lab=SN}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MSP L=0.5 W=2.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l25 lab=SP}
C {devices/lab_pin.sym} -20 50 0 0 {name=l26 lab=CMC}
C {devices/lab_pin.sym} 20 80 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 20 50 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MSN L=0.5 W=2.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l29 lab=SN}
C {devices/lab_pin.sym} 380 50 0 0 {name=l30 lab=CMC}
C {devices/lab_pin.sym} 420 80 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 420 50 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MFSP L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l65 lab=SP}
C {devices/lab_pin.sym} 180 50 0 0 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 220 80 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 220 50 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MFSN L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l69 lab=SN}
C {devices/lab_pin.sym} 580 50 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 620 80 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 620 50 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=M1 L=2 W=4.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l33 lab=FN}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 lab=INP}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l35 lab=S1}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=M2 L=2 W=4.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l37 lab=FP}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l39 lab=S1}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=M3 L=2 W=2.64 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l41 lab=FP}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l42 lab=INP}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l43 lab=S2}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M4 L=2 W=2.64 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l45 lab=FN}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 lab=INN}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l47 lab=S2}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MT1 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l49 lab=S1}
C {devices/lab_pin.sym} 880 100 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 920 130 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 920 100 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MT2 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l53 lab=S2}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l56 lab=VSSA}
C {devices/iopin.sym} 2100 -500 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 2100 -470 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 2100 -440 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 2100 -410 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 2100 -380 0 0 {name=p5 lab=CMC}
C {devices/iopin.sym} 2100 -350 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} 2100 -320 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} 2100 -290 0 0 {name=p8 lab=VCP}
C {devices/iopin.sym} 2100 -260 0 0 {name=p9 lab=VCN}
C {devices/iopin.sym} 2100 -230 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} 2100 -200 0 0 {name=p11 lab=VSSA}
