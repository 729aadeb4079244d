v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=CLKC}
C {devices/opin.sym} -520 -300 0 0 {name=p2 lab=CLK1}
C {devices/iopin.sym} -600 -270 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=VSS}
T {CLK1 = CLKC and not (CLKC delayed by a starved inverter)} -400 -360 0 0 0.3 0.3 {}
T {Bias} -560 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 -80 0 0 {name=RB L=165 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -110 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -500 -50 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} -520 -80 0 0 {name=l3 lab=VSS}
T {165 kOhm: a few uA of bias, and CLK1 ends once the outputs have integrated} -470 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 50 0 0 {name=MB L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 20 0 0 {name=l4 lab=NB}
C {devices/lab_pin.sym} -540 50 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} -500 80 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -500 50 0 0 {name=l7 lab=VSS}
T {L 1 for a matched mirror} -480 90 0 0 0.2 0.2 {}
T {Starved inverter} -300 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -100 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -130 0 0 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} -270 -100 0 0 {name=l9 lab=CLKC}
C {devices/lab_pin.sym} -230 -70 0 0 {name=l10 lab=X1}
C {devices/lab_pin.sym} -230 -100 0 0 {name=l11 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -250 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -30 0 0 {name=l12 lab=X1}
C {devices/lab_pin.sym} -270 0 0 0 {name=l13 lab=CLKC}
C {devices/lab_pin.sym} -230 30 0 0 {name=l14 lab=NS}
C {devices/lab_pin.sym} -230 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 100 0 0 {name=MNS L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 70 0 0 {name=l16 lab=NS}
C {devices/lab_pin.sym} -270 100 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} -230 130 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -230 100 0 0 {name=l19 lab=VSS}
T {4x the bias. A CLK1 that outlasts the integration lets the
branches invert a small decision at ss_cold} -210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MCD L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -120 0 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l23 lab=VSS}
T {delay capacitor, about 17 fF} -60 -20 0 0 0.2 0.2 {}
T {Square up} 60 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l25 lab=X1}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l27 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l28 lab=D1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l29 lab=X1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 -100 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 0 {name=l32 lab=VDDA}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l33 lab=D1}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l34 lab=DB}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l35 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l36 lab=DB}
C {devices/lab_pin.sym} 200 0 0 0 {name=l37 lab=D1}
C {devices/lab_pin.sym} 240 30 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l39 lab=VSS}
T {minimum inverters} 100 60 0 0 0.2 0.2 {}
T {Pulse gate and driver} 360 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l41 lab=CLKC}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l42 lab=CB}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l43 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l45 lab=DB}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l46 lab=CB}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l47 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 430 0 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l48 lab=CB}
C {devices/lab_pin.sym} 410 0 0 0 {name=l49 lab=CLKC}
C {devices/lab_pin.sym} 450 30 0 0 {name=l50 lab=NN}
C {devices/lab_pin.sym} 450 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 100 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 70 0 0 {name=l52 lab=NN}
C {devices/lab_pin.sym} 410 100 0 0 {name=l53 lab=DB}
C {devices/lab_pin.sym} 450 130 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 450 100 0 0 {name=l55 lab=VSS}
T {CLKC on top of the stack for a fast CLK1 rise} 470 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=MP6 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l57 lab=CB}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l58 lab=CLK1}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l59 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN6 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l60 lab=CLK1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l61 lab=CB}
C {devices/lab_pin.sym} 660 30 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 0 {name=l63 lab=VSS}
T {P 6 / N 1.5: a fast rise into the ten footers starts the
branches early (0.1 ns of delay at ss_cold); the fall stays slower} 680 -60 0 0 0.2 0.2 {}
