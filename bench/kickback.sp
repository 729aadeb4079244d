* Mayarc kickback on the DAC top plates

* INCLUDE
.include ../netlist/mayarc_core.spice

* PARAMETERS
* 2 mV at the top plates under the MSB trial: their parasitics attenuate the input to 0.92
.param vd=-2.2m

* FORCE
Vvdda VDDA 0 {vdd}
Vvddd VDDD 0 {vdd}
Vvrefp vrefp_source 0 {vdd/2+0.5}
Rvrefp vrefp_source VREFP 10
Vvrefn vrefn_source 0 {vdd/2-0.5}
Rvrefn vrefn_source VREFN 10
Vvcm vcm_source 0 {vdd/2}
Rvcm vcm_source VCM 10
Vinp vinp_source 0 {vdd/2+vd/2}
Rinp vinp_source VINP 100
Vinn vinn_source 0 {vdd/2-vd/2}
Rinn vinn_source VINN 100
Vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
Rclk clk_source CLK 50

* Logic levels through kit buffers: tracking until the edge at 20 ns, then one comparison
* while CLK is low from 24 to 28 ns.
Vtrack track_logic 0 pwl(0 {vdd} 21.3n {vdd} 21.35n 0)
Vcmp_en cmp_en_logic 0 pwl(0 0 21.3n 0 21.35n {vdd} 29.3n {vdd} 29.35n 0)
xtrack track_logic 0 0 VDDD VDDD TRACK sky130_fd_sc_hd__buf_2
xcmp_en cmp_en_logic 0 0 VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_2
xhigh VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
xlow 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* DUT
xcore VDDA 0 VREFP VREFN VCM VINP VINN CLK TRACK CMP_EN
+ HIGH LOW LOW LOW LOW LOW LOW LOW
+ LOW HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ LOW LOW LOW LOW LOW DECISION mayarc_core
xdecision_load DECISION 0 0 VDDD VDDD DECISION_BUFFERED sky130_fd_sc_hd__buf_2

* MEASURES
.meas tran top_before find par('v(xcore.TOPP)-v(xcore.TOPN)') at=23.9n
.meas tran top_high max par('v(xcore.TOPP)-v(xcore.TOPN)') from=23.9n to=31.9n
.meas tran top_low min par('v(xcore.TOPP)-v(xcore.TOPN)') from=23.9n to=31.9n
.meas tran peak_mv param='max(abs(top_high-top_before),abs(top_low-top_before))*1e3'

* PROBE
.save v(xcore.TOPP) v(xcore.TOPN)

.tran 10p 32n
.end
