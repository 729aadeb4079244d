v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=TRACK}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CMP_EN}
C {devices/opin.sym} -300 -400 0 0 {name=p4 lab=CLKC}
C {devices/opin.sym} -300 -370 0 0 {name=p5 lab=TOP_ON}
C {devices/opin.sym} -300 -340 0 0 {name=p6 lab=TOP_ONB}
C {devices/opin.sym} -300 -310 0 0 {name=p7 lab=BOT_ON}
C {devices/opin.sym} -300 -280 0 0 {name=p8 lab=BOT_ONB}
C {devices/opin.sym} -300 -250 0 0 {name=p9 lab=DRV_EN}
C {devices/opin.sym} -300 -220 0 0 {name=p10 lab=DRV_ENB}
C {devices/iopin.sym} -400 -280 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} -400 -250 0 0 {name=p12 lab=VSS}
T {COMPARATOR CLOCK} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MCK1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MCK1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {small, one gate load on CLK} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MCK2PA L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MCK2PB L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MCK2NA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MCK2NB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 lab=clkcb}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l12 lab=clkb}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=clkcb}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l16 lab=CMP_EN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l17 lab=clkcb}
C {devices/lab_pin.sym} 180 60 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 220 90 0 0 {name=l19 lab=clk_stack}
C {devices/lab_pin.sym} 220 60 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 220 130 0 0 {name=l21 lab=clk_stack}
C {devices/lab_pin.sym} 180 160 0 0 {name=l22 lab=CMP_EN}
C {devices/lab_pin.sym} 220 190 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 160 0 0 {name=l24 lab=VSS}
T {NAND2 for fanout 4 into the driver} 160 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MCK3P L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MCK3N L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l27 lab=CLKC}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l28 lab=clkcb}
C {devices/lab_pin.sym} 520 30 0 0 {name=l29 lab=CLKC}
C {devices/lab_pin.sym} 480 60 0 0 {name=l30 lab=clkcb}
C {devices/lab_pin.sym} 520 90 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 60 0 0 {name=l32 lab=VSS}
T {W 5/16 for 50 to 100 ps edges into 100 fF, 130 ps rise at ss_cold} 440 120 0 0 0.2 0.2 {}
T {TOP-PLATE PHASE} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MTGPA L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MTGPB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MTGNA L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MTGNB L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 20 540 0 0 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 20 570 0 0 {name=l35 lab=top_x}
C {devices/lab_pin.sym} -20 540 0 0 {name=l36 lab=TRACK}
C {devices/lab_pin.sym} 120 510 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 120 540 0 0 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 120 570 0 0 {name=l39 lab=top_x}
C {devices/lab_pin.sym} 80 540 0 0 {name=l40 lab=bot_fb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 lab=top_x}
C {devices/lab_pin.sym} -20 660 0 0 {name=l42 lab=TRACK}
C {devices/lab_pin.sym} 20 690 0 0 {name=l43 lab=top_stack}
C {devices/lab_pin.sym} 20 660 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 20 730 0 0 {name=l45 lab=top_stack}
C {devices/lab_pin.sym} -20 760 0 0 {name=l46 lab=bot_fb}
C {devices/lab_pin.sym} 20 790 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 760 0 0 {name=l48 lab=VSS}
T {NAND2: off at once when TRACK falls, on only after BOT_ON rises (delayed); sized to drive the final stage directly} -40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 0 0 {name=MTFP L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MTFN L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 320 540 0 0 {name=l50 lab=VDDA}
C {devices/lab_pin.sym} 320 570 0 0 {name=l51 lab=TOP_ON}
C {devices/lab_pin.sym} 280 540 0 0 {name=l52 lab=top_x}
C {devices/lab_pin.sym} 320 630 0 0 {name=l53 lab=TOP_ON}
C {devices/lab_pin.sym} 280 660 0 0 {name=l54 lab=top_x}
C {devices/lab_pin.sym} 320 690 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 660 0 0 {name=l56 lab=VSS}
T {NMOS 24: the falling edge samples, about 150 ps into the two top switches} 260 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 540 0 0 {name=MTAP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 660 0 0 {name=MTAN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 510 0 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 520 540 0 0 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 520 570 0 0 {name=l59 lab=top_y}
C {devices/lab_pin.sym} 480 540 0 0 {name=l60 lab=top_x}
C {devices/lab_pin.sym} 520 630 0 0 {name=l61 lab=top_y}
C {devices/lab_pin.sym} 480 660 0 0 {name=l62 lab=top_x}
C {devices/lab_pin.sym} 520 690 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 660 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 540 0 0 {name=MTFBP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=MTFBN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 0 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 720 540 0 0 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 720 570 0 0 {name=l67 lab=TOP_ONB}
C {devices/lab_pin.sym} 680 540 0 0 {name=l68 lab=top_y}
C {devices/lab_pin.sym} 720 630 0 0 {name=l69 lab=TOP_ONB}
C {devices/lab_pin.sym} 680 660 0 0 {name=l70 lab=top_y}
C {devices/lab_pin.sym} 720 690 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 720 660 0 0 {name=l72 lab=VSS}
T {small: the top-switch PMOS are 20 um each} 460 720 0 0 0.2 0.2 {}
T {BOTTOM-PLATE PHASE} 0 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MBGPA L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MBGPB L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=MBGPC L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MBGNA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1260 0 0 {name=MBGNB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MBGNC L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l98 lab=VDDA}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 lab=bot_pstack}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l100 lab=TRACK}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l101 lab=bot_pstack}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l102 lab=VDDA}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l103 lab=bot_x}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l104 lab=TOP_ON}
C {devices/lab_pin.sym} 120 1110 0 0 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 120 1140 0 0 {name=l106 lab=VDDA}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l107 lab=bot_x}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l108 lab=drvb_fb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l109 lab=bot_x}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l110 lab=TRACK}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l111 lab=bot_nstack}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l113 lab=bot_x}
C {devices/lab_pin.sym} 80 1260 0 0 {name=l114 lab=TOP_ON}
C {devices/lab_pin.sym} 120 1290 0 0 {name=l115 lab=bot_nstack}
C {devices/lab_pin.sym} 120 1260 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l117 lab=bot_nstack}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l118 lab=drvb_fb}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l120 lab=VSS}
T {OAI21: off after TOP_ON falls, on after DRV_EN falls; series PMOS 16 to keep the first gap short} -40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1140 0 0 {name=MBFP L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1260 0 0 {name=MBFN L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1110 0 0 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 320 1140 0 0 {name=l122 lab=VDDA}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l123 lab=BOT_ON}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l124 lab=bot_x}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l125 lab=BOT_ON}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l126 lab=bot_x}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 320 1260 0 0 {name=l128 lab=VSS}
T {into the NMOS gates of 2 x 9 sampling gates} 260 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1140 0 0 {name=MBAP L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1260 0 0 {name=MBAN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 520 1140 0 0 {name=l130 lab=VDDA}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l131 lab=bot_y}
C {devices/lab_pin.sym} 480 1140 0 0 {name=l132 lab=bot_x}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l133 lab=bot_y}
C {devices/lab_pin.sym} 480 1260 0 0 {name=l134 lab=bot_x}
C {devices/lab_pin.sym} 520 1290 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 520 1260 0 0 {name=l136 lab=VSS}
T {taper, fanout about 5} 460 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1140 0 0 {name=MBFBP L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1260 0 0 {name=MBFBN L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1110 0 0 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l138 lab=VDDA}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l139 lab=BOT_ONB}
C {devices/lab_pin.sym} 680 1140 0 0 {name=l140 lab=bot_y}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l141 lab=BOT_ONB}
C {devices/lab_pin.sym} 680 1260 0 0 {name=l142 lab=bot_y}
C {devices/lab_pin.sym} 720 1290 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l144 lab=VSS}
T {PMOS 40: the rising edge opens 2 x 408 um of sampling PMOS} 660 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1140 0 0 {name=MBD1P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1260 0 0 {name=MBD1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l154 lab=VDDA}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l155 lab=bot_d1}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l156 lab=BOT_ON}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l157 lab=bot_d1}
C {devices/lab_pin.sym} 880 1260 0 0 {name=l158 lab=BOT_ON}
C {devices/lab_pin.sym} 920 1290 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 920 1260 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1140 0 0 {name=MBD2P L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1260 0 0 {name=MBD2N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1110 0 0 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} 1120 1140 0 0 {name=l162 lab=VDDA}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l163 lab=bot_fb}
C {devices/lab_pin.sym} 1080 1140 0 0 {name=l164 lab=bot_d1}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l165 lab=bot_fb}
C {devices/lab_pin.sym} 1080 1260 0 0 {name=l166 lab=bot_d1}
C {devices/lab_pin.sym} 1120 1290 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1120 1260 0 0 {name=l168 lab=VSS}
T {delay pair: 100 ps gaps at ff_hot before the drivers and the top switch follow} 860 1320 0 0 0.2 0.2 {}
T {DRIVER-ENABLE PHASE} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=MDGPA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1740 0 0 {name=MDGPB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=MDGNA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=MDGNB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l169 lab=VDDA}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l170 lab=VDDA}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l171 lab=drv_pstack}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l172 lab=TRACK}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l173 lab=drv_pstack}
C {devices/lab_pin.sym} 20 1740 0 0 {name=l174 lab=VDDA}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l175 lab=drv_y0}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l176 lab=bot_fb}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l177 lab=drv_y0}
C {devices/lab_pin.sym} -20 1860 0 0 {name=l178 lab=TRACK}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l181 lab=drv_y0}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l182 lab=bot_fb}
C {devices/lab_pin.sym} 120 1890 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 120 1860 0 0 {name=l184 lab=VSS}
T {NOR2: on only after BOT_ON falls (delayed), off at once when TRACK rises} -40 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1740 0 0 {name=MDFBP L=0.15 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1860 0 0 {name=MDFBN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l185 lab=VDDA}
C {devices/lab_pin.sym} 320 1740 0 0 {name=l186 lab=VDDA}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l187 lab=DRV_ENB}
C {devices/lab_pin.sym} 280 1740 0 0 {name=l188 lab=drv_y0}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l189 lab=DRV_ENB}
C {devices/lab_pin.sym} 280 1860 0 0 {name=l190 lab=drv_y0}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 320 1860 0 0 {name=l192 lab=VSS}
T {into the enable PMOS of 2 x 9 drivers, 180 um in all} 260 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1740 0 0 {name=MDAP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1860 0 0 {name=MDAN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1710 0 0 {name=l193 lab=VDDA}
C {devices/lab_pin.sym} 520 1740 0 0 {name=l194 lab=VDDA}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l195 lab=drv_x}
C {devices/lab_pin.sym} 480 1740 0 0 {name=l196 lab=drv_y0}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l197 lab=drv_x}
C {devices/lab_pin.sym} 480 1860 0 0 {name=l198 lab=drv_y0}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 520 1860 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1740 0 0 {name=MDFP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1860 0 0 {name=MDFN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1710 0 0 {name=l201 lab=VDDA}
C {devices/lab_pin.sym} 720 1740 0 0 {name=l202 lab=VDDA}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l203 lab=DRV_EN}
C {devices/lab_pin.sym} 680 1740 0 0 {name=l204 lab=drv_x}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l205 lab=DRV_EN}
C {devices/lab_pin.sym} 680 1860 0 0 {name=l206 lab=drv_x}
C {devices/lab_pin.sym} 720 1890 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 720 1860 0 0 {name=l208 lab=VSS}
T {into the enable NMOS of 2 x 9 drivers, 35 um in all} 660 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1740 0 0 {name=MDD3P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1860 0 0 {name=MDD3N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1710 0 0 {name=l241 lab=VDDA}
C {devices/lab_pin.sym} 920 1740 0 0 {name=l242 lab=VDDA}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l243 lab=drvb_fb}
C {devices/lab_pin.sym} 880 1740 0 0 {name=l244 lab=DRV_EN}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l245 lab=drvb_fb}
C {devices/lab_pin.sym} 880 1860 0 0 {name=l246 lab=DRV_EN}
C {devices/lab_pin.sym} 920 1890 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 920 1860 0 0 {name=l248 lab=VSS}
T {inverted sense of DRV_EN for the bottom-plate gate} 860 1920 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 2100 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2300 0 0 {name=Cw_clkb m=1 value=1f}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l300 lab=clkb}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l301 lab=VSS}
C {devices/capa.sym} 80 2300 0 0 {name=Cw_clkcb m=1 value=1f}
C {devices/lab_pin.sym} 80 2270 0 0 {name=l302 lab=clkcb}
C {devices/lab_pin.sym} 80 2330 0 0 {name=l303 lab=VSS}
C {devices/capa.sym} 160 2300 0 0 {name=Cw_clk_stack m=1 value=0.5f}
C {devices/lab_pin.sym} 160 2270 0 0 {name=l304 lab=clk_stack}
C {devices/lab_pin.sym} 160 2330 0 0 {name=l305 lab=VSS}
C {devices/capa.sym} 240 2300 0 0 {name=Cw_top_x m=1 value=2f}
C {devices/lab_pin.sym} 240 2270 0 0 {name=l306 lab=top_x}
C {devices/lab_pin.sym} 240 2330 0 0 {name=l307 lab=VSS}
C {devices/capa.sym} 320 2300 0 0 {name=Cw_top_stack m=1 value=0.5f}
C {devices/lab_pin.sym} 320 2270 0 0 {name=l308 lab=top_stack}
C {devices/lab_pin.sym} 320 2330 0 0 {name=l309 lab=VSS}
C {devices/capa.sym} 400 2300 0 0 {name=Cw_top_y m=1 value=1f}
C {devices/lab_pin.sym} 400 2270 0 0 {name=l310 lab=top_y}
C {devices/lab_pin.sym} 400 2330 0 0 {name=l311 lab=VSS}
C {devices/capa.sym} 480 2300 0 0 {name=Cw_bot_x m=1 value=2f}
C {devices/lab_pin.sym} 480 2270 0 0 {name=l312 lab=bot_x}
C {devices/lab_pin.sym} 480 2330 0 0 {name=l313 lab=VSS}
C {devices/capa.sym} 560 2300 0 0 {name=Cw_bot_pstack m=1 value=0.5f}
C {devices/lab_pin.sym} 560 2270 0 0 {name=l314 lab=bot_pstack}
C {devices/lab_pin.sym} 560 2330 0 0 {name=l315 lab=VSS}
C {devices/capa.sym} 640 2300 0 0 {name=Cw_bot_nstack m=1 value=0.5f}
C {devices/lab_pin.sym} 640 2270 0 0 {name=l316 lab=bot_nstack}
C {devices/lab_pin.sym} 640 2330 0 0 {name=l317 lab=VSS}
C {devices/capa.sym} 720 2300 0 0 {name=Cw_bot_y m=1 value=2f}
C {devices/lab_pin.sym} 720 2270 0 0 {name=l318 lab=bot_y}
C {devices/lab_pin.sym} 720 2330 0 0 {name=l319 lab=VSS}
C {devices/capa.sym} 800 2300 0 0 {name=Cw_drv_y0 m=1 value=1f}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l320 lab=drv_y0}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l321 lab=VSS}
C {devices/capa.sym} 880 2300 0 0 {name=Cw_drv_pstack m=1 value=0.5f}
C {devices/lab_pin.sym} 880 2270 0 0 {name=l322 lab=drv_pstack}
C {devices/lab_pin.sym} 880 2330 0 0 {name=l323 lab=VSS}
C {devices/capa.sym} 960 2300 0 0 {name=Cw_drv_x m=1 value=1f}
C {devices/lab_pin.sym} 960 2270 0 0 {name=l324 lab=drv_x}
C {devices/lab_pin.sym} 960 2330 0 0 {name=l325 lab=VSS}
C {devices/capa.sym} 1040 2300 0 0 {name=Cw_drvb_fb m=1 value=3f}
C {devices/lab_pin.sym} 1040 2270 0 0 {name=l326 lab=drvb_fb}
C {devices/lab_pin.sym} 1040 2330 0 0 {name=l327 lab=VSS}
C {devices/capa.sym} 1120 2300 0 0 {name=Cw_CLKC m=1 value=5f}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=l328 lab=CLKC}
C {devices/lab_pin.sym} 1120 2330 0 0 {name=l329 lab=VSS}
C {devices/capa.sym} 1200 2300 0 0 {name=Cw_TOP_ON m=1 value=5f}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l330 lab=TOP_ON}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l331 lab=VSS}
C {devices/capa.sym} 1280 2300 0 0 {name=Cw_TOP_ONB m=1 value=5f}
C {devices/lab_pin.sym} 1280 2270 0 0 {name=l332 lab=TOP_ONB}
C {devices/lab_pin.sym} 1280 2330 0 0 {name=l333 lab=VSS}
C {devices/capa.sym} 1360 2300 0 0 {name=Cw_BOT_ON m=1 value=5f}
C {devices/lab_pin.sym} 1360 2270 0 0 {name=l334 lab=BOT_ON}
C {devices/lab_pin.sym} 1360 2330 0 0 {name=l335 lab=VSS}
C {devices/capa.sym} 1440 2300 0 0 {name=Cw_BOT_ONB m=1 value=5f}
C {devices/lab_pin.sym} 1440 2270 0 0 {name=l336 lab=BOT_ONB}
C {devices/lab_pin.sym} 1440 2330 0 0 {name=l337 lab=VSS}
C {devices/capa.sym} 1520 2300 0 0 {name=Cw_DRV_EN m=1 value=5f}
C {devices/lab_pin.sym} 1520 2270 0 0 {name=l338 lab=DRV_EN}
C {devices/lab_pin.sym} 1520 2330 0 0 {name=l339 lab=VSS}
C {devices/capa.sym} 1600 2300 0 0 {name=Cw_DRV_ENB m=1 value=5f}
C {devices/lab_pin.sym} 1600 2270 0 0 {name=l340 lab=DRV_ENB}
C {devices/lab_pin.sym} 1600 2330 0 0 {name=l341 lab=VSS}
C {devices/capa.sym} 2000 2300 0 0 {name=Cw_bot_d1 m=1 value=0.5f}
C {devices/lab_pin.sym} 2000 2270 0 0 {name=l400 lab=bot_d1}
C {devices/lab_pin.sym} 2000 2330 0 0 {name=l401 lab=VSS}
C {devices/capa.sym} 2080 2300 0 0 {name=Cw_bot_fb m=1 value=3f}
C {devices/lab_pin.sym} 2080 2270 0 0 {name=l402 lab=bot_fb}
C {devices/lab_pin.sym} 2080 2330 0 0 {name=l403 lab=VSS}
T {wire loads by route length, 5 fF on the outputs for the run to both sides} 0 2380 0 0 0.2 0.2 {}
