v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -170 150 -170 {}
L 4 -150 190 150 190 {}
L 4 -150 -170 -150 190 {}
L 4 150 -170 150 190 {}
L 4 0 -190 0 -170 {}
L 4 0 190 0 210 {}
L 4 -170 -130 -150 -130 {}
L 4 -170 -110 -150 -110 {}
L 4 -170 -90 -150 -90 {}
L 4 -170 -50 -150 -50 {}
L 4 -170 -30 -150 -30 {}
L 4 -170 -10 -150 -10 {}
L 4 150 -150 170 -150 {}
L 4 150 -130 170 -130 {}
L 4 150 -110 170 -110 {}
L 4 150 -90 170 -90 {}
L 4 150 -70 170 -70 {}
L 4 150 -50 170 -50 {}
L 4 150 -10 170 -10 {}
L 4 150 10 170 10 {}
L 4 150 30 170 30 {}
L 4 150 50 170 50 {}
L 4 150 70 170 70 {}
L 4 150 90 170 90 {}
L 4 150 110 170 110 {}
L 4 150 130 170 130 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDDA dir=inout}
B 5 -2.5 207.5 2.5 212.5 {name=VSSA dir=inout}
B 5 -172.5 -132.5 -167.5 -127.5 {name=EN_IN dir=in}
B 5 -172.5 -112.5 -167.5 -107.5 {name=CLAMP_IN dir=in}
B 5 -172.5 -92.5 -167.5 -87.5 {name=FC_IN dir=in}
B 5 -172.5 -52.5 -167.5 -47.5 {name=TRIM0 dir=in}
B 5 -172.5 -32.5 -167.5 -27.5 {name=TRIM1 dir=in}
B 5 -172.5 -12.5 -167.5 -7.5 {name=TRIM2 dir=in}
B 5 167.5 -152.5 172.5 -147.5 {name=EN dir=out}
B 5 167.5 -132.5 172.5 -127.5 {name=ENB dir=out}
B 5 167.5 -112.5 172.5 -107.5 {name=CLAMP dir=out}
B 5 167.5 -92.5 172.5 -87.5 {name=CLAMPB dir=out}
B 5 167.5 -72.5 172.5 -67.5 {name=FC dir=out}
B 5 167.5 -52.5 172.5 -47.5 {name=FCB dir=out}
B 5 167.5 -12.5 172.5 -7.5 {name=T0 dir=out}
B 5 167.5 7.5 172.5 12.5 {name=T1 dir=out}
B 5 167.5 27.5 172.5 32.5 {name=T2 dir=out}
B 5 167.5 47.5 172.5 52.5 {name=T3 dir=out}
B 5 167.5 67.5 172.5 72.5 {name=T4 dir=out}
B 5 167.5 87.5 172.5 92.5 {name=T5 dir=out}
B 5 167.5 107.5 172.5 112.5 {name=T6 dir=out}
B 5 167.5 127.5 172.5 132.5 {name=T7 dir=out}
B 5 -172.5 147.5 -167.5 152.5 {name=CHOP_IN dir=in}
B 5 -172.5 167.5 -167.5 172.5 {name=SMP_IN dir=in}
B 5 167.5 147.5 172.5 152.5 {name=CK dir=out}
B 5 167.5 167.5 172.5 172.5 {name=CKB dir=out}
B 5 167.5 187.5 172.5 192.5 {name=SMP dir=out}
T {@symname} -120 60 0 0 0.3 0.3 {}
T {@name} 155 -190 0 0 0.2 0.2 {}
T {VDDA} 5 -165 0 0 0.15 0.15 {}
T {VSSA} 5 170 0 0 0.15 0.15 {}
T {EN_IN} -145 -136 0 0 0.15 0.15 {}
T {CLAMP_IN} -145 -116 0 0 0.15 0.15 {}
T {FC_IN} -145 -96 0 0 0.15 0.15 {}
T {TRIM0} -145 -56 0 0 0.15 0.15 {}
T {TRIM1} -145 -36 0 0 0.15 0.15 {}
T {TRIM2} -145 -16 0 0 0.15 0.15 {}
T {EN} 145 -156 0 1 0.15 0.15 {}
T {ENB} 145 -136 0 1 0.15 0.15 {}
T {CLAMP} 145 -116 0 1 0.15 0.15 {}
T {CLAMPB} 145 -96 0 1 0.15 0.15 {}
T {FC} 145 -76 0 1 0.15 0.15 {}
T {FCB} 145 -56 0 1 0.15 0.15 {}
T {T0} 145 -16 0 1 0.15 0.15 {}
T {T1} 145 4 0 1 0.15 0.15 {}
T {T2} 145 24 0 1 0.15 0.15 {}
T {T3} 145 44 0 1 0.15 0.15 {}
T {T4} 145 64 0 1 0.15 0.15 {}
T {T5} 145 84 0 1 0.15 0.15 {}
T {T6} 145 104 0 1 0.15 0.15 {}
T {T7} 145 124 0 1 0.15 0.15 {}
L 4 -170 150 -150 150 {}
L 4 -170 170 -150 170 {}
L 4 150 150 170 150 {}
L 4 150 170 170 170 {}
L 4 150 190 170 190 {}
T {CHOP_IN} -145 144 0 0 0.15 0.15 {}
T {SMP_IN} -145 164 0 0 0.15 0.15 {}
T {CK} 145 144 0 1 0.15 0.15 {}
T {CKB} 145 164 0 1 0.15 0.15 {}
T {SMP} 145 184 0 1 0.15 0.15 {}
