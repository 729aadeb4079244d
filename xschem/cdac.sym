v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -320 120 -320 {}
L 4 120 -320 120 320 {}
L 4 120 320 -120 320 {}
L 4 -120 320 -120 -320 {}
L 7 140 -280 120 -280 {}
L 7 140 -240 120 -240 {}
L 7 140 -200 120 -200 {}
L 7 140 -160 120 -160 {}
L 7 140 -120 120 -120 {}
L 7 140 -80 120 -80 {}
L 7 140 -40 120 -40 {}
L 7 140 0 120 0 {}
L 7 140 40 120 40 {}
L 7 140 80 120 80 {}
L 7 -140 -280 -120 -280 {}
L 7 -140 -240 -120 -240 {}
L 7 -140 -200 -120 -200 {}
L 7 -140 -160 -120 -160 {}
L 7 -140 -120 -120 -120 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 0 -120 0 {}
L 7 -140 40 -120 40 {}
L 7 -140 80 -120 80 {}
L 7 -140 120 -120 120 {}
L 7 -140 160 -120 160 {}
L 7 -140 200 -120 200 {}
L 7 -140 240 -120 240 {}
L 7 -140 280 -120 280 {}
B 5 137.5 -282.5 142.5 -277.5 {name=TOP dir=inout}
B 5 137.5 -242.5 142.5 -237.5 {name=B7 dir=inout}
B 5 137.5 -202.5 142.5 -197.5 {name=B6 dir=inout}
B 5 137.5 -162.5 142.5 -157.5 {name=B5 dir=inout}
B 5 137.5 -122.5 142.5 -117.5 {name=B4 dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=B3 dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=B2 dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=B1 dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=B0 dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=BD dir=inout}
B 5 -142.5 -282.5 -137.5 -277.5 {name=D7 dir=in}
B 5 -142.5 -242.5 -137.5 -237.5 {name=D6 dir=in}
B 5 -142.5 -202.5 -137.5 -197.5 {name=D5 dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=D4 dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=D3 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=D2 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=D1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=D0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=DD dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=DRV_EN dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=DRV_ENB dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=VREFP dir=inout}
B 5 -142.5 197.5 -137.5 202.5 {name=VREFN dir=inout}
B 5 -142.5 237.5 -137.5 242.5 {name=VDDA dir=inout}
B 5 -142.5 277.5 -137.5 282.5 {name=VSS dir=inout}
T {@symname} -40 -340 0 0 0.3 0.3 {}
T {@name} -40 325 0 0 0.2 0.2 {}
T {TOP} 115 -285 0 1 0.2 0.2 {}
T {B7} 115 -245 0 1 0.2 0.2 {}
T {B6} 115 -205 0 1 0.2 0.2 {}
T {B5} 115 -165 0 1 0.2 0.2 {}
T {B4} 115 -125 0 1 0.2 0.2 {}
T {B3} 115 -85 0 1 0.2 0.2 {}
T {B2} 115 -45 0 1 0.2 0.2 {}
T {B1} 115 -5 0 1 0.2 0.2 {}
T {B0} 115 35 0 1 0.2 0.2 {}
T {BD} 115 75 0 1 0.2 0.2 {}
T {D7} -115 -285 0 0 0.2 0.2 {}
T {D6} -115 -245 0 0 0.2 0.2 {}
T {D5} -115 -205 0 0 0.2 0.2 {}
T {D4} -115 -165 0 0 0.2 0.2 {}
T {D3} -115 -125 0 0 0.2 0.2 {}
T {D2} -115 -85 0 0 0.2 0.2 {}
T {D1} -115 -45 0 0 0.2 0.2 {}
T {D0} -115 -5 0 0 0.2 0.2 {}
T {DD} -115 35 0 0 0.2 0.2 {}
T {DRV_EN} -115 75 0 0 0.2 0.2 {}
T {DRV_ENB} -115 115 0 0 0.2 0.2 {}
T {VREFP} -115 155 0 0 0.2 0.2 {}
T {VREFN} -115 195 0 0 0.2 0.2 {}
T {VDDA} -115 235 0 0 0.2 0.2 {}
T {VSS} -115 275 0 0 0.2 0.2 {}
