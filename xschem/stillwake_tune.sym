v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Typed out by make_symbols.py from stillwake_tune.sch} -80 -190 0 0 0.2 0.2 {}
P 4 5 -60 -160 60 -160 60 160 -60 160 -60 -160 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -175 0 0 0.25 0.25 {}
L 7 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=EN dir=in pinnumber=3}
T {EN} -55 -146 0 0 0.2 0.2 {}
L 7 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=ENB dir=in pinnumber=4}
T {ENB} -55 -126 0 0 0.2 0.2 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BIAS_OK dir=in pinnumber=5}
T {BIAS_OK} -55 -106 0 0 0.2 0.2 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=SMP dir=in pinnumber=9}
T {SMP} -55 -86 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T0 dir=in pinnumber=10}
T {T0} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T1 dir=in pinnumber=11}
T {T1} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T2 dir=in pinnumber=12}
T {T2} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T3 dir=in pinnumber=13}
T {T3} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=T4 dir=in pinnumber=14}
T {T4} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T5 dir=in pinnumber=15}
T {T5} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T6 dir=in pinnumber=16}
T {T6} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T7 dir=in pinnumber=17}
T {T7} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=NG dir=in pinnumber=19}
T {NG} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=PCASX dir=inout pinnumber=24}
T {PCASX} -55 114 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=XG dir=in pinnumber=26}
T {XG} -55 134 0 0 0.2 0.2 {}
L 7 80 -140 60 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=VDDA dir=inout pinnumber=1}
T {VDDA} 55 -146 0 1 0.2 0.2 {}
L 7 80 -120 60 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=VSSA dir=inout pinnumber=2}
T {VSSA} 55 -126 0 1 0.2 0.2 {}
L 7 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=CLAMPB dir=in pinnumber=6}
T {CLAMPB} 55 -106 0 1 0.2 0.2 {}
L 7 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=CK dir=in pinnumber=7}
T {CK} 55 -86 0 1 0.2 0.2 {}
L 7 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=CKB dir=in pinnumber=8}
T {CKB} 55 -66 0 1 0.2 0.2 {}
L 7 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VCM dir=inout pinnumber=18}
T {VCM} 55 -46 0 1 0.2 0.2 {}
L 7 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=in pinnumber=20}
T {VBN} 55 -26 0 1 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBP dir=in pinnumber=21}
T {VBP} 55 -6 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VCP dir=in pinnumber=22}
T {VCP} 55 14 0 1 0.2 0.2 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VCN dir=in pinnumber=23}
T {VCN} 55 34 0 1 0.2 0.2 {}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=CT dir=out pinnumber=25}
T {CT} 55 54 0 1 0.2 0.2 {}
