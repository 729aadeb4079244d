v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -500 0 0 {name=p1 lab=TRIM4}
C {devices/ipin.sym} -700 -470 0 0 {name=p2 lab=TRIM3}
C {devices/ipin.sym} -700 -440 0 0 {name=p3 lab=TRIM2}
C {devices/ipin.sym} -700 -410 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -700 -380 0 0 {name=p5 lab=TRIM0}
C {devices/iopin.sym} -700 -350 0 0 {name=p6 lab=OUTP}
C {devices/iopin.sym} -700 -320 0 0 {name=p7 lab=OUTN}
C {devices/iopin.sym} -700 -290 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -700 -260 0 0 {name=p9 lab=VSS}
T {Group b of 2^b units moves its capacitance to OUTN when bit b of TRIM + 16 is 1,
so bits 0 to 3 put their units on OUTN through TBAR and bit 4 through TBUF.
A source/drain at VSS inverts the channel (full gate capacitance), at VDDA it leaves it off.} -400 -620 0 0 0.25 0.25 {}
T {Drivers} -500 -530 0 0 0.3 0.3 {}
T {NMOS 0.42 and PMOS 0.84 times 2^b wide, so every unit sees the same
source/drain bounce and the codes stay linear. One device each, not 2^b copies} -500 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 0 {name=MI1P0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -430 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l2 lab=TRIM0}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l3 lab=TBAR0}
C {devices/lab_pin.sym} -480 -400 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=MI1N0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l5 lab=TBAR0}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l6 lab=TRIM0}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -480 -300 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MI2P0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l10 lab=TBAR0}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l11 lab=TBUF0}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MI2N0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l13 lab=TBUF0}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l14 lab=TBAR0}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 -400 0 0 {name=MI1P1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -430 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} -270 -400 0 0 {name=l18 lab=TRIM1}
C {devices/lab_pin.sym} -230 -370 0 0 {name=l19 lab=TBAR1}
C {devices/lab_pin.sym} -230 -400 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -250 -300 0 0 {name=MI1N1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -330 0 0 {name=l21 lab=TBAR1}
C {devices/lab_pin.sym} -270 -300 0 0 {name=l22 lab=TRIM1}
C {devices/lab_pin.sym} -230 -270 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -230 -300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -400 0 0 {name=MI2P1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -430 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -170 -400 0 0 {name=l26 lab=TBAR1}
C {devices/lab_pin.sym} -130 -370 0 0 {name=l27 lab=TBUF1}
C {devices/lab_pin.sym} -130 -400 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -150 -300 0 0 {name=MI2N1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -330 0 0 {name=l29 lab=TBUF1}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l30 lab=TBAR1}
C {devices/lab_pin.sym} -130 -270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -130 -300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MI1P2 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l34 lab=TRIM2}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l35 lab=TBAR2}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MI1N2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l37 lab=TBAR2}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l38 lab=TRIM2}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MI2P2 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l42 lab=TBAR2}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l43 lab=TBUF2}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MI2N2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l45 lab=TBUF2}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l46 lab=TBAR2}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=MI1P3 L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -430 0 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l50 lab=TRIM3}
C {devices/lab_pin.sym} 270 -370 0 0 {name=l51 lab=TBAR3}
C {devices/lab_pin.sym} 270 -400 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MI1N3 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 0 {name=l53 lab=TBAR3}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l54 lab=TRIM3}
C {devices/lab_pin.sym} 270 -270 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 270 -300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 -400 0 0 {name=MI2P3 L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -430 0 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 330 -400 0 0 {name=l58 lab=TBAR3}
C {devices/lab_pin.sym} 370 -370 0 0 {name=l59 lab=TBUF3}
C {devices/lab_pin.sym} 370 -400 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 350 -300 0 0 {name=MI2N3 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -330 0 0 {name=l61 lab=TBUF3}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l62 lab=TBAR3}
C {devices/lab_pin.sym} 370 -270 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 370 -300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MI1P4 L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l66 lab=TRIM4}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l67 lab=TBAR4}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MI1N4 L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l69 lab=TBAR4}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l70 lab=TRIM4}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MI2P4 L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l74 lab=TBAR4}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l75 lab=TBUF4}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MI2N4 L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l77 lab=TBUF4}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l78 lab=TBAR4}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l80 lab=VSS}
T {Units, one instance each} -500 -80 0 0 0.3 0.3 {}
T {LVT W 0.42 L 0.30: two units of imbalance are one code. LVT units stay
inverted to a lower output level, which narrows the step's spread over temperature} -500 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 0 0 0 {name=MUN0 L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l81 lab=TBAR0}
C {devices/lab_pin.sym} -520 0 0 0 {name=l82 lab=OUTN}
C {devices/lab_pin.sym} -480 30 0 0 {name=l83 lab=TBAR0}
C {devices/lab_pin.sym} -480 0 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=MUP0 L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l85 lab=TBUF0}
C {devices/lab_pin.sym} -420 0 0 0 {name=l86 lab=OUTP}
C {devices/lab_pin.sym} -380 30 0 0 {name=l87 lab=TBUF0}
C {devices/lab_pin.sym} -380 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -250 0 0 0 {name=MUN1[1:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -230 -30 0 0 {name=l89 lab=TBAR1}
C {devices/lab_pin.sym} -270 0 0 0 {name=l90 lab=OUTN}
C {devices/lab_pin.sym} -230 30 0 0 {name=l91 lab=TBAR1}
C {devices/lab_pin.sym} -230 0 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -150 0 0 0 {name=MUP1[1:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -130 -30 0 0 {name=l93 lab=TBUF1}
C {devices/lab_pin.sym} -170 0 0 0 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} -130 30 0 0 {name=l95 lab=TBUF1}
C {devices/lab_pin.sym} -130 0 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MUN2[3:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l97 lab=TBAR2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l98 lab=OUTN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l99 lab=TBAR2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MUP2[3:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l101 lab=TBUF2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l102 lab=OUTP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l103 lab=TBUF2}
C {devices/lab_pin.sym} 120 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MUN3[7:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l105 lab=TBAR3}
C {devices/lab_pin.sym} 230 0 0 0 {name=l106 lab=OUTN}
C {devices/lab_pin.sym} 270 30 0 0 {name=l107 lab=TBAR3}
C {devices/lab_pin.sym} 270 0 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 0 0 0 {name=MUP3[7:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 370 -30 0 0 {name=l109 lab=TBUF3}
C {devices/lab_pin.sym} 330 0 0 0 {name=l110 lab=OUTP}
C {devices/lab_pin.sym} 370 30 0 0 {name=l111 lab=TBUF3}
C {devices/lab_pin.sym} 370 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MUN4[15:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l113 lab=TBUF4}
C {devices/lab_pin.sym} 480 0 0 0 {name=l114 lab=OUTN}
C {devices/lab_pin.sym} 520 30 0 0 {name=l115 lab=TBUF4}
C {devices/lab_pin.sym} 520 0 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MUP4[15:0] L=0.30 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l117 lab=TBAR4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l118 lab=OUTP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l119 lab=TBAR4}
C {devices/lab_pin.sym} 620 0 0 0 {name=l120 lab=VSS}
