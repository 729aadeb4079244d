.subckt sar_logic_io CLK RST_N DECISION TRACK CMP_EN
+ DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DATA_VALID VDDD VSS

* INPUTS
* DECISION sees a kit gate load before its bridge, as it would at the placed logic.
xdecision DECISION VSS VSS VDDD VDDD decision_buffered sky130_fd_sc_hd__buf_2
Cw_decision decision_buffered VSS 2f
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(decision_buffered VSS)] [clk_d rst_n_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
* The library is built by make cosim. Its delay of 1.3 ns is the placed
* logic's clock-to-output budget less the kit buffer, so every output leaves
* d_cosim that late.
* Verilator sees no reset edge at time zero, so every output reads 0 until the
* first rising CLK edge with RST_N low. Instantiate this once a deck, because
* ngspice 45 crashed on a second instance of the same library.
alogic [clk_d rst_n_d decision_d]
+ [track_d cmp_en_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+ dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d data_valid_d] sar_cosim
.model sar_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=1.3n

* OUTPUTS TO THE CORE
aoutputs [track_d cmp_en_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+ dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ [%vd(track_a VSS) %vd(cmp_en_a VSS) %vd(dacp7_a VSS) %vd(dacp6_a VSS) %vd(dacp5_a VSS)
+ %vd(dacp4_a VSS) %vd(dacp3_a VSS) %vd(dacp2_a VSS) %vd(dacp1_a VSS) %vd(dacp0_a VSS)
+ %vd(dacn7_a VSS) %vd(dacn6_a VSS) %vd(dacn5_a VSS) %vd(dacn4_a VSS) %vd(dacn3_a VSS)
+ %vd(dacn2_a VSS) %vd(dacn1_a VSS) %vd(dacn0_a VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

xtrack track_a VSS VSS VDDD VDDD TRACK sky130_fd_sc_hd__buf_2
xcmp_en cmp_en_a VSS VSS VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_2
xdacp7 dacp7_a VSS VSS VDDD VDDD DACP7 sky130_fd_sc_hd__buf_2
xdacp6 dacp6_a VSS VSS VDDD VDDD DACP6 sky130_fd_sc_hd__buf_2
xdacp5 dacp5_a VSS VSS VDDD VDDD DACP5 sky130_fd_sc_hd__buf_2
xdacp4 dacp4_a VSS VSS VDDD VDDD DACP4 sky130_fd_sc_hd__buf_2
xdacp3 dacp3_a VSS VSS VDDD VDDD DACP3 sky130_fd_sc_hd__buf_2
xdacp2 dacp2_a VSS VSS VDDD VDDD DACP2 sky130_fd_sc_hd__buf_2
xdacp1 dacp1_a VSS VSS VDDD VDDD DACP1 sky130_fd_sc_hd__buf_2
xdacp0 dacp0_a VSS VSS VDDD VDDD DACP0 sky130_fd_sc_hd__buf_2
xdacn7 dacn7_a VSS VSS VDDD VDDD DACN7 sky130_fd_sc_hd__buf_2
xdacn6 dacn6_a VSS VSS VDDD VDDD DACN6 sky130_fd_sc_hd__buf_2
xdacn5 dacn5_a VSS VSS VDDD VDDD DACN5 sky130_fd_sc_hd__buf_2
xdacn4 dacn4_a VSS VSS VDDD VDDD DACN4 sky130_fd_sc_hd__buf_2
xdacn3 dacn3_a VSS VSS VDDD VDDD DACN3 sky130_fd_sc_hd__buf_2
xdacn2 dacn2_a VSS VSS VDDD VDDD DACN2 sky130_fd_sc_hd__buf_2
xdacn1 dacn1_a VSS VSS VDDD VDDD DACN1 sky130_fd_sc_hd__buf_2
xdacn0 dacn0_a VSS VSS VDDD VDDD DACN0 sky130_fd_sc_hd__buf_2

* OBSERVED OUTPUTS
adata [data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d data_valid_d]
+ [%vd(DATA7 VSS) %vd(DATA6 VSS) %vd(DATA5 VSS) %vd(DATA4 VSS) %vd(DATA3 VSS)
+ %vd(DATA2 VSS) %vd(DATA1 VSS) %vd(DATA0 VSS) %vd(DATA_VALID VSS)] output_bridge
.ends sar_logic_io
