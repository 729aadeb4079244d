v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 7 -120 -100 -100 -100 {}
L 7 -120 -70 -100 -70 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 -10 -100 -10 {}
L 7 -120 20 -100 20 {}
L 7 100 -100 120 -100 {}
L 7 100 -70 120 -70 {}
L 7 -120 80 -100 80 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=TRIM4 dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=TRIM3 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRIM2 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=TRIM1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM0 dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTP dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=OUTN dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=VDDA dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=VSS dir=inout}
T {@symname} -50 -150 0 0 0.3 0.3 {}
T {@name} -50 135 0 0 0.2 0.2 {}
T {TRIM4} -95 -107 0 0 0.2 0.2 {}
T {TRIM3} -95 -77 0 0 0.2 0.2 {}
T {TRIM2} -95 -47 0 0 0.2 0.2 {}
T {TRIM1} -95 -17 0 0 0.2 0.2 {}
T {TRIM0} -95 13 0 0 0.2 0.2 {}
T {OUTP} 50 -107 0 0 0.2 0.2 {}
T {OUTN} 50 -77 0 0 0.2 0.2 {}
T {VDDA} -95 73 0 0 0.2 0.2 {}
T {VSS} -95 103 0 0 0.2 0.2 {}
