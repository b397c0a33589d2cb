v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Typed out by make_symbols.py from stillwake_capy.sch} -80 -60 0 0 0.2 0.2 {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
T {@symname} -50 35 0 0 0.25 0.25 {}
T {@name} -50 -45 0 0 0.25 0.25 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=P dir=inout pinnumber=1}
T {P} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=N dir=inout pinnumber=2}
T {N} -55 4 0 0 0.2 0.2 {}
L 7 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VSSA dir=inout pinnumber=3}
T {VSSA} 55 -16 0 1 0.2 0.2 {}
