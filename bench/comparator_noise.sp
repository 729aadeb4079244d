* Comparator group biased as at the start of its integration, for .noise

* CLKC and the group's CLK1 are held high, and both outputs are held at VDDA through 1 H, so at DC
* the comparator sits where each decision starts, while above a few MHz the outputs float and
* integrate the input pairs' current as they do in a decision. Only this noise estimate
* biases the comparator from sources.

* ngspice has no .noise under KLU, which the converter's configuration selects
.options sparse

* FORCE
Vvdda VDDA 0 {vdd}
Vclkc CLKC 0 {vdd}
Vclk1 xgroup.clk1 0 {vdd}
Vcm cm 0 {vdd/2}
Vtrim4 TRIM4 0 0
Vtrim3 TRIM3 0 0
Vtrim2 TRIM2 0 0
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0
Vvd inp_source cm dc 0 ac 1
Rinp inp_source INP 100
Rinn cm INN 100
xload_p INP 0 sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1
xload_n INN 0 sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1
Lhold_p VDDA xgroup.outp 1
Lhold_n VDDA xgroup.outn 1

* DUT
xgroup CLKC INP INN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DECISION VDDA 0 comparator_group
