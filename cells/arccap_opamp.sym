v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 -60 -70 -60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -47 {}
L 4 20 -80 20 -23 {}
L 4 -40 80 -40 58 {}
L 4 -20 80 -20 47 {}
L 4 20 80 20 23 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=MIL dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VBN dir=in}
B 5 17.5 77.5 22.5 82.5 {name=VBNC dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VSS dir=inout}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 30 -40 0 0 0.2 0.2 {}
T {+} -55 -48 0 0 0.25 0.25 {}
T {-} -55 32 0 0 0.25 0.25 {}
T {MIL} -55 55 0 0 0.15 0.15 {}
T {VBN} -25 35 0 0 0.15 0.15 {}
T {VBNC} 10 20 0 0 0.15 0.15 {}
T {VDD} -30 -45 0 0 0.15 0.15 {}
T {VSS} 10 -25 0 0 0.15 0.15 {}
