v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -130 150 -130 {}
L 4 -150 150 150 150 {}
L 4 -150 -130 -150 150 {}
L 4 150 -130 150 150 {}
L 4 0 -150 0 -130 {}
L 4 0 150 0 170 {}
L 4 -170 -110 -150 -110 {}
L 4 -170 -90 -150 -90 {}
L 4 -170 -70 -150 -70 {}
L 4 -170 -50 -150 -50 {}
L 4 -170 -10 -150 -10 {}
L 4 -170 10 -150 10 {}
L 4 -170 30 -150 30 {}
L 4 -170 50 -150 50 {}
L 4 -170 70 -150 70 {}
L 4 -170 90 -150 90 {}
L 4 -170 110 -150 110 {}
L 4 -170 130 -150 130 {}
L 4 150 -40 170 -40 {}
L 4 150 -20 170 -20 {}
L 4 150 0 170 0 {}
L 4 150 20 170 20 {}
L 4 150 60 170 60 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDDA dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=VSSA dir=inout}
B 5 -172.5 -112.5 -167.5 -107.5 {name=EN dir=in}
B 5 -172.5 -92.5 -167.5 -87.5 {name=ENB dir=in}
B 5 -172.5 -72.5 -167.5 -67.5 {name=FC dir=in}
B 5 -172.5 -52.5 -167.5 -47.5 {name=FCB dir=in}
B 5 -172.5 -12.5 -167.5 -7.5 {name=T0 dir=in}
B 5 -172.5 7.5 -167.5 12.5 {name=T1 dir=in}
B 5 -172.5 27.5 -167.5 32.5 {name=T2 dir=in}
B 5 -172.5 47.5 -167.5 52.5 {name=T3 dir=in}
B 5 -172.5 67.5 -167.5 72.5 {name=T4 dir=in}
B 5 -172.5 87.5 -167.5 92.5 {name=T5 dir=in}
B 5 -172.5 107.5 -167.5 112.5 {name=T6 dir=in}
B 5 -172.5 127.5 -167.5 132.5 {name=T7 dir=in}
B 5 167.5 -42.5 172.5 -37.5 {name=VBN dir=out}
B 5 167.5 -22.5 172.5 -17.5 {name=VBP dir=out}
B 5 167.5 -2.5 172.5 2.5 {name=VCN dir=out}
B 5 167.5 17.5 172.5 22.5 {name=VCP dir=out}
B 5 167.5 57.5 172.5 62.5 {name=BIAS_OK dir=out}
B 5 167.5 77.5 172.5 82.5 {name=NG dir=out}
B 5 167.5 97.5 172.5 102.5 {name=PCASX dir=inout}
T {@symname} -120 -30 0 0 0.3 0.3 {}
T {@name} 155 -150 0 0 0.2 0.2 {}
T {VDDA} 5 -125 0 0 0.15 0.15 {}
T {VSSA} 5 130 0 0 0.15 0.15 {}
T {EN} -145 -116 0 0 0.15 0.15 {}
T {ENB} -145 -96 0 0 0.15 0.15 {}
T {FC} -145 -76 0 0 0.15 0.15 {}
T {FCB} -145 -56 0 0 0.15 0.15 {}
T {T0} -145 -16 0 0 0.15 0.15 {}
T {T1} -145 4 0 0 0.15 0.15 {}
T {T2} -145 24 0 0 0.15 0.15 {}
T {T3} -145 44 0 0 0.15 0.15 {}
T {T4} -145 64 0 0 0.15 0.15 {}
T {T5} -145 84 0 0 0.15 0.15 {}
T {T6} -145 104 0 0 0.15 0.15 {}
T {T7} -145 124 0 0 0.15 0.15 {}
T {VBN} 145 -46 0 1 0.15 0.15 {}
T {VBP} 145 -26 0 1 0.15 0.15 {}
T {VCN} 145 -6 0 1 0.15 0.15 {}
T {VCP} 145 14 0 1 0.15 0.15 {}
T {BIAS_OK} 145 54 0 1 0.15 0.15 {}
L 4 150 80 170 80 {}
L 4 150 100 170 100 {}
T {NG} 145 74 0 1 0.15 0.15 {}
T {PCASX} 145 94 0 1 0.15 0.15 {}
