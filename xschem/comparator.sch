v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=CLKC}
C {devices/ipin.sym} -900 -270 0 0 {name=p2 lab=CLK1}
C {devices/ipin.sym} -900 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -900 -210 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -820 -300 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -820 -270 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -900 -180 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -900 -150 0 0 {name=p8 lab=VSS}
T {StrongARM core} -160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M5 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} -80 30 0 0 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M6 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=VDDA}
T {W 12 pulls the winner back once CLK1
ends; a wider pair loads the outputs
more than it gains (8 to 20 tried)} 150 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 0 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} -120 100 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} -80 130 0 0 {name=l11 lab=DN}
C {devices/lab_pin.sym} -80 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 80 100 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 120 130 0 0 {name=l15 lab=DP}
C {devices/lab_pin.sym} 120 100 0 0 {name=l16 lab=VSS}
T {LVT so the latch still has gain
at mid-rail at ss, -40 C, 1.62 V} 150 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 200 0 0 {name=M1[1:0] L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 170 0 0 {name=l17 lab=DN}
C {devices/lab_pin.sym} -120 200 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} -80 230 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} -80 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M2[1:0] L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l21 lab=DP}
C {devices/lab_pin.sym} 80 200 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 120 230 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 120 200 0 0 {name=l24 lab=VSS}
T {two halves of 2/0.35 a side, crossed in a common-centroid quad;
together 4/0.35, 4.6 mV Vt sigma, near moderate inversion} 150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=CLKC}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {minimum tail: the source of the pair rises,
which holds the trim step within 1.6x over corners} 50 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 0 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -30 0 0 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} -270 0 0 0 {name=l30 lab=CLKC}
C {devices/lab_pin.sym} -230 30 0 0 {name=l31 lab=OUTN}
C {devices/lab_pin.sym} -230 0 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MR2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=CLKC}
C {devices/lab_pin.sym} 320 30 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=VDDA}
T {W 2 settles the outputs within the 4 ns reset
at ss_cold, so no decision leaks into the next} -420 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 150 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 120 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} -270 150 0 0 {name=l38 lab=CLKC}
C {devices/lab_pin.sym} -230 180 0 0 {name=l39 lab=DN}
C {devices/lab_pin.sym} -230 150 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 280 150 0 0 {name=l42 lab=CLKC}
C {devices/lab_pin.sym} 320 180 0 0 {name=l43 lab=DP}
C {devices/lab_pin.sym} 320 150 0 0 {name=l44 lab=VDDA}
T {W 0.5 is enough for the 10 fF inner nodes} -420 210 0 0 0.2 0.2 {}
T {Parallel branches on OUTN (gate INP)} -760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 50 0 0 {name=MPN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 20 0 0 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} -670 50 0 0 {name=l46 lab=CLKC}
C {devices/lab_pin.sym} -630 80 0 0 {name=l47 lab=XN[4:0]}
C {devices/lab_pin.sym} -630 50 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 100 0 0 {name=MBN[4:0] L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 0 {name=l49 lab=OUTN}
C {devices/lab_pin.sym} -520 100 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} -480 130 0 0 {name=l51 lab=XN[4:0]}
C {devices/lab_pin.sym} -480 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=MFN[4:0] L=0.42 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 0 {name=l53 lab=XN[4:0]}
C {devices/lab_pin.sym} -520 200 0 0 {name=l54 lab=CLK1}
C {devices/lab_pin.sym} -480 230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} -480 200 0 0 {name=l56 lab=VSS}
T {same W/L as the main pair, one instance a branch} -760 -90 0 0 0.2 0.2 {}
T {footer 1.2/0.42 limits the branch current: 0.84 gave 1.5 ns
at ss_cold on the floating top plates, and 1.68 widens the
trim step's spread past its window (design notes)} -760 260 0 0 0.2 0.2 {}
T {precharge on CLKC, never on CLK1,
so no static path after CLK1 falls} -860 -20 0 0 0.2 0.2 {}
T {Parallel branches on OUTP (gate INN)} 500 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 50 0 0 {name=MPP[4:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 20 0 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 630 50 0 0 {name=l58 lab=CLKC}
C {devices/lab_pin.sym} 670 80 0 0 {name=l59 lab=XP[4:0]}
C {devices/lab_pin.sym} 670 50 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MBP[4:0] L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 480 100 0 0 {name=l62 lab=INN}
C {devices/lab_pin.sym} 520 130 0 0 {name=l63 lab=XP[4:0]}
C {devices/lab_pin.sym} 520 100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MFP[4:0] L=0.42 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l65 lab=XP[4:0]}
C {devices/lab_pin.sym} 480 200 0 0 {name=l66 lab=CLK1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 0 {name=l68 lab=VSS}
T {same sizes as the OUTN branches} 560 150 0 0 0.2 0.2 {}
