v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Typed out by make_symbols.py from stillwake_cmfb.sch} -80 -90 0 0 0.2 0.2 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -75 0 0 0.25 0.25 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P dir=inout pinnumber=1}
T {P} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=N dir=inout pinnumber=2}
T {N} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ENB dir=inout pinnumber=6}
T {ENB} -55 -6 0 0 0.2 0.2 {}
L 7 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VCM dir=inout pinnumber=3}
T {VCM} 55 -46 0 1 0.2 0.2 {}
L 7 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CMC dir=inout pinnumber=4}
T {CMC} 55 -26 0 1 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=inout pinnumber=5}
T {VBN} 55 -6 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VDDA dir=inout pinnumber=7}
T {VDDA} 55 14 0 1 0.2 0.2 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VSSA dir=inout pinnumber=8}
T {VSSA} 55 34 0 1 0.2 0.2 {}
