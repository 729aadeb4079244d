v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -50 -100 -50 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 10 -100 10 {}
L 7 100 -80 120 -80 {}
L 7 100 -50 120 -50 {}
L 7 -120 60 -100 60 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=CLKC dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=CLK1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=INN dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTP dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=OUTN dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=VDDA dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=VSS dir=inout}
T {@symname} -50 -130 0 0 0.3 0.3 {}
T {@name} -50 115 0 0 0.2 0.2 {}
T {CLKC} -95 -87 0 0 0.2 0.2 {}
T {CLK1} -95 -57 0 0 0.2 0.2 {}
T {INP} -95 -27 0 0 0.2 0.2 {}
T {INN} -95 3 0 0 0.2 0.2 {}
T {OUTP} 50 -87 0 0 0.2 0.2 {}
T {OUTN} 50 -57 0 0 0.2 0.2 {}
T {VDDA} -95 53 0 0 0.2 0.2 {}
T {VSS} -95 83 0 0 0.2 0.2 {}
