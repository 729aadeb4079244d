v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=CLKC}
C {devices/ipin.sym} -700 -370 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -700 -340 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -700 -310 0 0 {name=p4 lab=TRIM4}
C {devices/ipin.sym} -700 -280 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -700 -250 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -700 -220 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -700 -190 0 0 {name=p8 lab=TRIM0}
C {devices/opin.sym} -620 -400 0 0 {name=p9 lab=DECISION}
C {devices/iopin.sym} -700 -160 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -700 -130 0 0 {name=p11 lab=VSS}
T {CLK1 from its generator, trim array and SR latch on the comparator outputs} -300 -460 0 0 0.3 0.3 {}
C {clk1_gen.sym} -220 -300 0 0 {name=xclk1_gen}
C {devices/lab_pin.sym} -320 -330 0 0 {name=l1 lab=CLKC}
C {devices/lab_pin.sym} -320 -290 0 0 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -120 -330 0 1 {name=l4 lab=CLK1}
C {comparator.sym} 160 -260 0 0 {name=xcomparator}
C {devices/lab_pin.sym} 40 -340 0 0 {name=l5 lab=CLKC}
C {devices/lab_pin.sym} 40 -310 0 0 {name=l6 lab=CLK1}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l8 lab=INN}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 40 -170 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 280 -310 0 1 {name=l12 lab=OUTN}
C {trim_array.sym} 160 60 0 0 {name=xtrim_array}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l13 lab=TRIM4}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l14 lab=TRIM3}
C {devices/lab_pin.sym} 40 20 0 0 {name=l15 lab=TRIM2}
C {devices/lab_pin.sym} 40 50 0 0 {name=l16 lab=TRIM1}
C {devices/lab_pin.sym} 40 80 0 0 {name=l17 lab=TRIM0}
C {devices/lab_pin.sym} 40 140 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 40 170 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l20 lab=OUTP}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l21 lab=OUTN}
C {sr_latch.sym} 520 -260 0 0 {name=xsr_latch}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l22 lab=OUTN}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l26 lab=DECISION}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l27 lab=DECISIONB}
T {The SR latch sets on OUTN, so DECISION is 1 when INP is above INN} 420 -160 0 0 0.2 0.2 {}
