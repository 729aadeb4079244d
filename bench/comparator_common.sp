* PARAMETERS
.param vin1=0 vin2=0 vin3=0
.param qinit=0
.param tb4=0 tb3=0 tb2=0 tb1=0 tb0=0

* FORCE
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VSS VSS 0 0
VICMP VDDA VDDA_CMP 0
VICK1 VDDA VDDA_CK1 0
VISR VDDA VDDA_SR 0

* CLK starts high, so the operating point is the reset state and CLKC rises at 1.1, 9.1 and 17.1 ns
VCLK CLK_SRC 0 PULSE({vdd} 0 1n 100p 100p 3.9n 8n)
RCLK CLK_SRC CLK 50
VTRACK TRACK 0 0
VCMPEN CMP_EN 0 {vdd}

* Input INP - INN for the decisions at 1.1, 9.1 and 17.1 ns, changed while the comparator resets
VINP INP_SRC 0 PWL(0 {vdd/2+vin1/2} 6n {vdd/2+vin1/2} 6.1n {vdd/2+vin2/2} 14n {vdd/2+vin2/2} 14.1n {vdd/2+vin3/2})
VINN INN_SRC 0 PWL(0 {vdd/2-vin1/2} 6n {vdd/2-vin1/2} 6.1n {vdd/2-vin2/2} 14n {vdd/2-vin2/2} 14.1n {vdd/2-vin3/2})
RINP INP_SRC INP 100
RINN INN_SRC INN 100

VTRIM4 TRIM4 0 {tb4*vdd}
VTRIM3 TRIM3 0 {tb3*vdd}
VTRIM2 TRIM2 0 {tb2*vdd}
VTRIM1 TRIM1 0 {tb1*vdd}
VTRIM0 TRIM0 0 {tb0*vdd}

* DUT
XCG CLK TRACK CMP_EN CLKC TOP_ON TOP_ONB BOT_ON BOT_ONB DRV_EN DRV_ENB VDDA VSS clock_gen
XCK1 CLKC CLK1 VDDA_CK1 VSS clk1_gen
XCMP CLKC CLK1 INP INN OUTP OUTN VDDA_CMP VSS comparator
XTRIM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDDA VSS trim_array
XSR OUTN OUTP DECISION QB VDDA_SR VSS sr_latch
xbuf DECISION VSS VSS VDDD VDDD DEC_BUF sky130_fd_sc_hd__buf_2

* Routes between the drawn cells
.include ../netlist/comparator_wires.spice
XWIRES OUTP OUTN CLK1 VSS comparator_wires

* The operating point starts the SR latch from a known DECISION (qinit)
.nodeset v(DECISION)={qinit*vdd}

* DAC top plate, 3 x 249 fF = 0.75 pF a side
XCTP1 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTP2 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTP3 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN1 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN2 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN3 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
