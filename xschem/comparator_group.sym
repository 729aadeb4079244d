v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 100 -170 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -170 {}
L 7 -120 -140 -100 -140 {}
L 7 -120 -110 -100 -110 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -50 -100 -50 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 10 -100 10 {}
L 7 -120 40 -100 40 {}
L 7 -120 70 -100 70 {}
L 7 100 -140 120 -140 {}
L 7 -120 110 -100 110 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=CLKC dir=in}
B 5 -122.5 -112.5 -117.5 -107.5 {name=INP dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INN dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=TRIM4 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM3 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=TRIM2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM1 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=TRIM0 dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=DECISION dir=out}
B 5 -122.5 107.5 -117.5 112.5 {name=VDDA dir=inout}
B 5 -122.5 137.5 -117.5 142.5 {name=VSS dir=inout}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} -60 175 0 0 0.2 0.2 {}
T {CLKC} -95 -147 0 0 0.2 0.2 {}
T {INP} -95 -117 0 0 0.2 0.2 {}
T {INN} -95 -87 0 0 0.2 0.2 {}
T {TRIM4} -95 -57 0 0 0.2 0.2 {}
T {TRIM3} -95 -27 0 0 0.2 0.2 {}
T {TRIM2} -95 3 0 0 0.2 0.2 {}
T {TRIM1} -95 33 0 0 0.2 0.2 {}
T {TRIM0} -95 63 0 0 0.2 0.2 {}
T {DECISION} 30 -147 0 0 0.2 0.2 {}
T {VDDA} -95 103 0 0 0.2 0.2 {}
T {VSS} -95 133 0 0 0.2 0.2 {}
