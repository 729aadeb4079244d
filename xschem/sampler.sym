v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -250 120 -250 {}
L 4 120 -250 120 250 {}
L 4 120 250 -120 250 {}
L 4 -120 250 -120 -250 {}
L 7 -140 -220 -120 -220 {}
L 7 -140 -180 -120 -180 {}
L 7 120 -220 140 -220 {}
L 7 120 -180 140 -180 {}
L 7 120 -140 140 -140 {}
L 7 120 -100 140 -100 {}
L 7 120 -60 140 -60 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 7 120 60 140 60 {}
L 7 120 100 140 100 {}
L 7 120 140 140 140 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 180 -120 180 {}
L 7 -140 220 -120 220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=VIN dir=inout}
B 5 -142.5 -182.5 -137.5 -177.5 {name=VCM dir=inout}
B 5 137.5 -222.5 142.5 -217.5 {name=TOP dir=inout}
B 5 137.5 -182.5 142.5 -177.5 {name=B7 dir=inout}
B 5 137.5 -142.5 142.5 -137.5 {name=B6 dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=B5 dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=B4 dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=B3 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=B2 dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=B1 dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=B0 dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=BD dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=TOP_ON dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=TOP_ONB dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=BOT_ON dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=BOT_ONB dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=VDDA dir=inout}
B 5 -142.5 217.5 -137.5 222.5 {name=VSS dir=inout}
T {@symname} -40 -270 0 0 0.3 0.3 {}
T {@name} -40 255 0 0 0.2 0.2 {}
T {VIN} -115 -227 0 0 0.2 0.2 {}
T {VCM} -115 -187 0 0 0.2 0.2 {}
T {TOP_ON} -115 -107 0 0 0.2 0.2 {}
T {TOP_ONB} -115 -67 0 0 0.2 0.2 {}
T {BOT_ON} -115 -27 0 0 0.2 0.2 {}
T {BOT_ONB} -115 13 0 0 0.2 0.2 {}
T {VDDA} -115 173 0 0 0.2 0.2 {}
T {VSS} -115 213 0 0 0.2 0.2 {}
T {TOP} 115 -227 0 1 0.2 0.2 {}
T {B7} 115 -187 0 1 0.2 0.2 {}
T {B6} 115 -147 0 1 0.2 0.2 {}
T {B5} 115 -107 0 1 0.2 0.2 {}
T {B4} 115 -67 0 1 0.2 0.2 {}
T {B3} 115 -27 0 1 0.2 0.2 {}
T {B2} 115 13 0 1 0.2 0.2 {}
T {B1} 115 53 0 1 0.2 0.2 {}
T {B0} 115 93 0 1 0.2 0.2 {}
T {BD} 115 133 0 1 0.2 0.2 {}
