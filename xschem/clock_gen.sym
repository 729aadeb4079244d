v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -190 120 -190 {}
L 4 120 -190 120 190 {}
L 4 120 190 -120 190 {}
L 4 -120 190 -120 -190 {}
L 7 -140 -160 -120 -160 {}
L 7 -140 -120 -120 -120 {}
L 7 -140 -80 -120 -80 {}
L 7 120 -160 140 -160 {}
L 7 120 -120 140 -120 {}
L 7 120 -80 140 -80 {}
L 7 120 -40 140 -40 {}
L 7 120 0 140 0 {}
L 7 120 40 140 40 {}
L 7 120 80 140 80 {}
L 7 -140 120 -120 120 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=CLK dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=TRACK dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CMP_EN dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=CLKC dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=TOP_ON dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=TOP_ONB dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=BOT_ON dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=BOT_ONB dir=out}
B 5 137.5 37.5 142.5 42.5 {name=DRV_EN dir=out}
B 5 137.5 77.5 142.5 82.5 {name=DRV_ENB dir=out}
B 5 -142.5 117.5 -137.5 122.5 {name=VDDA dir=inout}
B 5 -142.5 157.5 -137.5 162.5 {name=VSS dir=inout}
T {@symname} -40 -210 0 0 0.3 0.3 {}
T {@name} -40 195 0 0 0.2 0.2 {}
T {CLK} -115 -167 0 0 0.2 0.2 {}
T {TRACK} -115 -127 0 0 0.2 0.2 {}
T {CMP_EN} -115 -87 0 0 0.2 0.2 {}
T {CLKC} 115 -167 0 1 0.2 0.2 {}
T {TOP_ON} 115 -127 0 1 0.2 0.2 {}
T {TOP_ONB} 115 -87 0 1 0.2 0.2 {}
T {BOT_ON} 115 -47 0 1 0.2 0.2 {}
T {BOT_ONB} 115 -7 0 1 0.2 0.2 {}
T {DRV_EN} 115 33 0 1 0.2 0.2 {}
T {DRV_ENB} 115 73 0 1 0.2 0.2 {}
T {VDDA} -115 113 0 0 0.2 0.2 {}
T {VSS} -115 153 0 0 0.2 0.2 {}
