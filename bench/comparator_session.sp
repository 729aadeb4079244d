* Comparator group under the trim procedure

* FORCE
Vvdda VDDA 0 {vdd}
Vvddd VDDD 0 {vdd}
Vclk clk_source 0 pulse({vdd} 0 4n 100p 100p 3.9n 8n)
Rclk clk_source CLK 50
Vtrack TRACK 0 0
Vcmp_en CMP_EN 0 {vdd}
Vcm cm 0 {vdd/2}
Vtrim4 TRIM4 0 0
Vtrim3 TRIM3 0 0
Vtrim2 TRIM2 0 0
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0

* Differential input and the estimated input noise, one seeded draw a cycle. The draws change
* 1 ns into each reset, because a step on the clock edge itself stalls the time step.
* The session sets vvd and scales the noise through enoise's gain.
Vvd vd 0 pwl(0 0 1n 0)
Vnoise noise_unit 0 dc 0 trrandom(2 8n 1n 1m 0)
Enoise inp_noisy cm noise_unit 0 0
Einp inp_source inp_noisy vd 0 0.5
Einn inn_source cm vd 0 -0.5
Rinp inp_source INP 100
Rinn inn_source INN 100

* Top-plate load of each array, about 0.74 pF
xload_p INP 0 sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1
xload_n INN 0 sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1

* DUT
xclock_gen CLK TRACK CMP_EN CLKC TOP_ON TOP_ONB BOT_ON BOT_ONB DRV_EN DRV_ENB VDDA 0 clock_gen
xcomparator CLKC CLK1 INP INN OUTP OUTN VDDA 0 comparator
xclk1_gen CLKC CLK1 VDDA 0 clk1_gen
xtrim_array TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDDA 0 trim_array
xsr_latch OUTN OUTP DECISION DECISIONB VDDA 0 sr_latch
xdecision_buffer DECISION 0 0 VDDD VDDD DECISION_BUFFERED sky130_fd_sc_hd__buf_2

* Routes between the drawn cells
.include ../netlist/comparator_wires.spice
xcomparator_wires OUTP OUTN CLK1 0 comparator_wires

* PROBE
.save v(DECISION) v(CLKC) v(OUTP) v(OUTN) v(CLK)
