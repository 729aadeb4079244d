v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -30 -80 -30 {}
L 7 80 -30 100 -30 {}
L 7 -100 10 -80 10 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CLKC dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=CLK1 dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
T {CLKC} -75 -37 0 0 0.2 0.2 {}
T {CLK1} 40 -37 0 0 0.2 0.2 {}
T {VDDA} -75 3 0 0 0.2 0.2 {}
T {VSS} -75 33 0 0 0.2 0.2 {}
