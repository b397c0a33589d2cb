v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair A senses P, pair B senses N, each against VCM on gates alone} -40 -330 0 0 0.3 0.3 {}
T {lvt W/L 6 at 7.5 uA: about 0.1 V of overdrive, for loop gain; linear over the +-75 mV of output swing} -40 -300 0 0 0.3 0.3 {}
T {Tails, 3 units of VBN each} -40 120 0 0 0.3 0.3 {}
T {Sensed drains into a diode, mirrored four times over onto CMC; MFX takes away about 48 of the 56 uA, so the CMC diode works at about 7 uA} 800 -520 0 0 0.3 0.3 {}
T {CMC diode, 3 fingers as the CMC part of every sink} 800 -120 0 0 0.3 0.3 {}
T {Holds CMC at VSSA in power-down} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MA1 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=P}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=SA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MA2 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=D2}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=VCM}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=SA}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MB1 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=N}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=SB}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MB2 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l15 lab=SB}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=MTA L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 1 {name=l17 lab=SA}
C {devices/lab_pin.sym} 80 50 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 120 80 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 120 50 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MTB L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 1 {name=l21 lab=SB}
C {devices/lab_pin.sym} 480 50 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 520 80 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 520 50 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l27 lab=D1}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l30 lab=D2}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l31 lab=D2}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPM L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l35 lab=CMC}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MND L=0.5 W=2.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l37 lab=CMC}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l38 lab=CMC}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -200 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l41 lab=CMC}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -200 0 0 {name=MFX L=1 W=98 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=l47 lab=CMC}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=l48 lab=VBN}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=l50 lab=VSSA}
T {9.8 units: at 0.75 V of VDS against the diode's 0.25 V it gives about 10.5, which centres X and Y on VCM within 7 mV at tt, ss_cold and ff_hot} 1080 -150 0 0 0.3 0.3 {}
T {Wire estimates} 1500 -520 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1500 -420 0 0 {name=CW1 gnd=VSSA value=10f m=1}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l45 lab=CMC}
C {devices/parax_cap.sym} 1600 -420 0 0 {name=CW2 gnd=VSSA value=3f m=1}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l46 lab=D1}
C {devices/iopin.sym} 1800 -500 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 1800 -470 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 1800 -440 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} 1800 -410 0 0 {name=p4 lab=CMC}
C {devices/iopin.sym} 1800 -380 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} 1800 -350 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} 1800 -320 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} 1800 -290 0 0 {name=p8 lab=VSSA}
