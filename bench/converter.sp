* Mayarc converter with its SAR logic

* INCLUDE
.include ../netlist/mayarc_core.spice
.include sar_logic_io.sp

* OPTIONS
* The logic holds TRACK low until its first clock edge, so the top plates float in the
* operating point, which gmin and source stepping then failed to find. A shunt of 1e12 ohm
* on every node gives them a DC path and moves a plate by well under a microvolt a conversion.
.options rshunt=1e12

* PARAMETERS
* Clock edges at 4 + 8 m ns, reset released at 10 ns, so conversion n samples at the
* edge of 20 + 80 n ns and its code appears at 84 + 80 n ns.
.param period=8n
.param conversion=80n
.param trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

* FORCE
Vvdda VDDA 0 {vdd}
Vvddd VDDD 0 {vdd}
Vvrefp vrefp_source 0 {vdd/2+0.5}
Rvrefp vrefp_source VREFP 10
Vvrefn vrefn_source 0 {vdd/2-0.5}
Rvrefn vrefn_source VREFN 10
Vvcm vcm_source 0 {vdd/2}
Rvcm vcm_source VCM 10
Vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n {period})
Rclk clk_source CLK 50
Vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rst_source RST_N 50
Vtrim4 TRIM4 0 {trim4*vdd}
Vtrim3 TRIM3 0 {trim3*vdd}
Vtrim2 TRIM2 0 {trim2*vdd}
Vtrim1 TRIM1 0 {trim1*vdd}
Vtrim0 TRIM0 0 {trim0*vdd}

* The including deck gives Vvd, the differential input against time.
Einp vinp_source 0 vd 0 0.5
Vinp_cm vinp_cm vinp_source {vdd/2}
Einn vinn_source 0 vd 0 -0.5
Vinn_cm vinn_cm vinn_source {vdd/2}
Rinp vinp_cm VINP 100
Rinn vinn_cm VINN 100

* DUT
xcore VDDA 0 VREFP VREFN VCM VINP VINN CLK TRACK CMP_EN
+ DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DECISION mayarc_core
xlogic CLK RST_N DECISION TRACK CMP_EN
+ DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DATA_VALID VDDD 0 sar_logic_io
