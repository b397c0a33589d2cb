v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Typed out by make_symbols.py from stillwake_gm.sch} -80 -130 0 0 0.2 0.2 {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
T {@symname} -50 105 0 0 0.25 0.25 {}
T {@name} -50 -115 0 0 0.25 0.25 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INP dir=inout pinnumber=1}
T {INP} -55 -86 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INN dir=inout pinnumber=2}
T {INN} -55 -66 0 0 0.2 0.2 {}
L 7 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=OUTP dir=inout pinnumber=3}
T {OUTP} 55 -86 0 1 0.2 0.2 {}
L 7 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUTN dir=inout pinnumber=4}
T {OUTN} 55 -66 0 1 0.2 0.2 {}
L 7 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CMC dir=inout pinnumber=5}
T {CMC} 55 -46 0 1 0.2 0.2 {}
L 7 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=inout pinnumber=6}
T {VBN} 55 -26 0 1 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBP dir=inout pinnumber=7}
T {VBP} 55 -6 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VCP dir=inout pinnumber=8}
T {VCP} 55 14 0 1 0.2 0.2 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VCN dir=inout pinnumber=9}
T {VCN} 55 34 0 1 0.2 0.2 {}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VDDA dir=inout pinnumber=10}
T {VDDA} 55 54 0 1 0.2 0.2 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSSA dir=inout pinnumber=11}
T {VSSA} 55 74 0 1 0.2 0.2 {}
