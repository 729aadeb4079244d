v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VCM}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=TOP}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=B7}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=B6}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=B5}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=B4}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=B3}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=B2}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=B1}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=B0}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=BD}
C {devices/ipin.sym} -250 -400 0 0 {name=p13 lab=TOP_ON}
C {devices/ipin.sym} -250 -370 0 0 {name=p14 lab=TOP_ONB}
C {devices/ipin.sym} -250 -340 0 0 {name=p15 lab=BOT_ON}
C {devices/ipin.sym} -250 -310 0 0 {name=p16 lab=BOT_ONB}
C {devices/iopin.sym} -250 -280 0 0 {name=p17 lab=VDDA}
C {devices/iopin.sym} -250 -250 0 0 {name=p18 lab=VSS}
T {BOTTOM-PLATE GATES} 0 -200 0 0 0.4 0.4 {}
T {Every gate is set at its worst input level (0.85 to 0.9 V at ss_cold), PMOS twice the NMOS width.} 0 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN7 L=0.15 W=12.5 nf=2 mult=8 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=B7}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BOT_ON}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP7 L=0.35 W=12.5 nf=2 mult=16 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=BOT_ONB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=B7}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDDA}
T {128 units: 255 ps lag at 0.86 V, ss_cold, 150 ps of it from the top switch (sampler_rc)} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN6 L=0.15 W=12.5 nf=2 mult=4 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=B6}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=BOT_ON}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MP6 L=0.35 W=12.5 nf=2 mult=8 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=BOT_ONB}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=B6}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=VDDA}
T {64 units, half of B7} 160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN5 L=0.15 W=12.5 nf=2 mult=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=B5}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=BOT_ON}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=VIN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MP5 L=0.35 W=12.5 nf=2 mult=4 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=VIN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=BOT_ONB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=B5}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VDDA}
T {32 units} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN4 L=0.15 W=12.5 nf=2 mult=1 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=B4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=BOT_ON}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MP4 L=0.35 W=12.5 nf=2 mult=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=BOT_ONB}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=B4}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=VDDA}
T {16 units} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN3 L=0.15 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l33 lab=B3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=BOT_ON}
C {devices/lab_pin.sym} 820 30 0 0 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP3 L=0.35 W=12.5 nf=2 mult=1 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l37 lab=VIN}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=BOT_ONB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l39 lab=B3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l40 lab=VDDA}
T {8 units} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN2 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l41 lab=B2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=BOT_ON}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MP2 L=0.35 W=9 nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 lab=BOT_ONB}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l47 lab=B2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDDA}
T {4 units, rounded up for the wire load} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN1 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 lab=B1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=BOT_ON}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=VIN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MP1 L=0.35 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=BOT_ONB}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=B1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDDA}
T {2 units, rounded up for the wire load} 1160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN0 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l57 lab=B0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=BOT_ON}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l59 lab=VIN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MP0 L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 lab=VIN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=BOT_ONB}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 lab=B0}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=VDDA}
T {1 unit, driver and wire load dominate} 1360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MND L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l65 lab=BD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=BOT_ON}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l67 lab=VIN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MPD L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l69 lab=VIN}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l70 lab=BOT_ONB}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l71 lab=BD}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l72 lab=VDDA}
T {dummy unit, same as B0} 1560 260 0 0 0.2 0.2 {}
T {TOP-PLATE SWITCH} 1900 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=MNT L=0.15 W=10 nf=2 mult=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l73 lab=TOP}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l74 lab=TOP_ON}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l75 lab=VCM}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 200 0 0 {name=MPT L=0.35 W=10 nf=2 mult=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l77 lab=VCM}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l78 lab=TOP_ONB}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l79 lab=TOP}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l80 lab=VDDA}
T {NMOS carries the switch at VCM, 0.81 V at ss. 20 um, because its channel
charge pulls both top plates down as it opens: 80 um left them 42 mV below
VCM at ss_cold and the 2 mV decision took 1.9 ns. Its R*C on the whole array
is shared by every group at one level, so it delays the sample and is linear} 1860 260 0 0 0.2 0.2 {}
T {small PMOS, weak at VCM, keeps the switch on at high VCM} 1860 290 0 0 0.2 0.2 {}
