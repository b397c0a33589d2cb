v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gates to VCM. At ss_cold a grounded-body nfet at 0.72 V of VGS is nearly off, so the lvt nfets sit in an isolated p-well on VCM: about 330 ohm a side there} -40 -220 0 0 0.3 0.3 {}
T {L = 0.25 has the lowest on-resistance per width at ss_cold; the charge injected at release is common mode} -40 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MNP L=0.25 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 lab=P}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l2 lab=CLAMP}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l3 lab=VCM}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l4 lab=VCM}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MPP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l5 lab=P}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l6 lab=CLAMPB}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=MNN L=0.25 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l9 lab=N}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l10 lab=CLAMP}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l11 lab=VCM}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l12 lab=VCM}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MPN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l13 lab=N}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l14 lab=CLAMPB}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l15 lab=VCM}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l16 lab=VDDA}
C {devices/iopin.sym} 800 -200 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 800 -170 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 800 -140 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} 800 -110 0 0 {name=p4 lab=CLAMP}
C {devices/ipin.sym} 800 -80 0 0 {name=p5 lab=CLAMPB}
C {devices/iopin.sym} 800 -50 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} 800 -20 0 0 {name=p7 lab=VSSA}
