v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -360 -300 0 0 {name=p1 lab=SB}
C {devices/ipin.sym} -360 -260 0 0 {name=p2 lab=RB}
C {devices/opin.sym} -280 -300 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -280 -260 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -360 -220 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -360 -190 0 0 {name=p6 lab=VSS}
T {S = NOT SB, R = NOT RB} -160 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -200 0 0 {name=MPS L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l2 lab=SB}
C {devices/lab_pin.sym} -120 -170 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -140 -80 0 0 {name=MNS L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -110 0 0 {name=l5 lab=S}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l6 lab=SB}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPR L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=R}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=RB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l13 lab=R}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l14 lab=RB}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l16 lab=VSS}
T {Inverters give OUTP and OUTN the same load whatever\nthe stored decision. A NAND input loads its comparator\noutput by the other input's state, which left 0.8 mV\nof hysteresis in the threshold.} -160 20 0 0 0.2 0.2 {}
T {3 / 1.5: the loser falls slowly through the threshold, and 1 / 0.5 took 0.4 ns to S at ss_cold} -160 110 0 0 0.2 0.2 {}
T {Q = NOR(R, QB), QB = NOR(S, Q)} 240 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -260 0 0 {name=MPQ1 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -290 0 0 {name=l17 lab=PQ}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l18 lab=R}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=MPQ2 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l23 lab=PQ}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 220 -40 0 0 {name=MNQ1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l26 lab=R}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -40 0 0 {name=MNQ2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l30 lab=QB}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=MPB1 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -290 0 0 {name=l33 lab=PQB}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l34 lab=S}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=MPB2 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l37 lab=QB}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l39 lab=PQB}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 460 -40 0 0 {name=MNB1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l41 lab=QB}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l42 lab=S}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=MNB2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l45 lab=QB}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l46 lab=Q}
C {devices/lab_pin.sym} 580 -10 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l48 lab=VSS}
T {PMOS 3 for the series pull-up of a rising DECISION\ninto the SAR logic's buffer and its wire} 240 60 0 0 0.2 0.2 {}
