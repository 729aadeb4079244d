v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -50 -80 -50 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -50 100 -50 {}
L 7 80 -20 100 -20 {}
L 7 -100 30 -80 30 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SB dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RB dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=Q dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=QB dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=VDDA dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
T {SB} -75 -57 0 0 0.2 0.2 {}
T {RB} -75 -27 0 0 0.2 0.2 {}
T {Q} 60 -57 0 0 0.2 0.2 {}
T {QB} 50 -27 0 0 0.2 0.2 {}
T {VDDA} -75 23 0 0 0.2 0.2 {}
T {VSS} -75 53 0 0 0.2 0.2 {}
