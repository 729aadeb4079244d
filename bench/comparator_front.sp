* OPTIONS
* Some nodes of the group have no DC path once the top plates float, and Newton then needs
* many more iterations at each time point. 1 Tohm from every node to ground gives them one,
* and moves a top plate by about 0.1 uV over a conversion.
.options rshunt=1e12

* FORCE
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VSS VSS 0 0
VMID MID 0 {vdd/2}
VIGROUP VDDA VDDA_GROUP 0

* CLK rises at every multiple of 8 ns, and a conversion starts at every multiple of 80 ns
VCLK CLK_SRC 0 PULSE(0 {vdd} 0 100p 100p 3.9n 8n)
RCLK CLK_SRC CLK 50

* TRACK and CMP_EN change 1.3 ns after CLK rises, as the placed SAR logic drives them:
* two track cycles, then eight decisions
VTRACK TRACK_LOGIC 0 PULSE({vdd} 0 17.3n 50p 50p 63.95n 80n)
VCMP_EN CMP_EN_LOGIC 0 PULSE(0 {vdd} 17.3n 50p 50p 63.95n 80n)
XTRACK TRACK_LOGIC VSS VSS VDDD VDDD TRACK sky130_fd_sc_hd__buf_2
XCMP_EN CMP_EN_LOGIC VSS VSS VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_2

* Input common mode and VCM
VINCM INCM_SRC 0 {vdd/2}
RINP INCM_SRC VINP 100
RINN INCM_SRC VINN 100
VVCM VCM_SRC 0 {vdd/2}
RVCM VCM_SRC VCM 10

* Trial level vd on the bottom plates, in place of the DAC drivers. The bench writes VVD's
* points, 0 while tracking, so every threshold is read as vd.
VVD VD 0 PWL(0 0 1 0)
EBOTP BOTP_SRC MID VD 0 0.5
EBOTN BOTN_SRC MID VD 0 -0.5
RBOTP BOTP_SRC BOTP 100
RBOTN BOTN_SRC BOTN 100

* Trim bits as 0 or 1, written by the bench like VVD
VTRIM4 TRIM4_BIT 0 PWL(0 0 1 0)
VTRIM3 TRIM3_BIT 0 PWL(0 0 1 0)
VTRIM2 TRIM2_BIT 0 PWL(0 0 1 0)
VTRIM1 TRIM1_BIT 0 PWL(0 0 1 0)
VTRIM0 TRIM0_BIT 0 PWL(0 0 1 0)
ETRIM4 TRIM4 0 TRIM4_BIT 0 {vdd}
ETRIM3 TRIM3 0 TRIM3_BIT 0 {vdd}
ETRIM2 TRIM2 0 TRIM2_BIT 0 {vdd}
ETRIM1 TRIM1 0 TRIM1_BIT 0 {vdd}
ETRIM0 TRIM0 0 TRIM0_BIT 0 {vdd}

* DUT
* Each array is one capacitor of its 256 units with their parasitics, and the sampler's nine
* bottom gates share its bottom plate.
XSAMPLER_P VINP VCM TOPP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA VSS sampler
XSAMPLER_N VINN VCM TOPN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA VSS sampler
XARRAY_P TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XARRAY_N TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XCLOCK_GEN CLK TRACK CMP_EN CLKC TOP_ON TOP_ONB BOT_ON BOT_ONB DRV_EN DRV_ENB VDDA VSS clock_gen
xgroup CLKC TOPP TOPN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DECISION VDDA_GROUP VSS comparator_group
XDECISION_BUFFER DECISION VSS VSS VDDD VDDD DECISION_BUFFERED sky130_fd_sc_hd__buf_2

* Wire loads of the core
CW_TOPP TOPP VSS 6f
CW_TOPN TOPN VSS 6f
CW_CLKC CLKC VSS 8f
CW_DECISION DECISION VSS 10f
CW_TOP_ON TOP_ON VSS 25f
CW_TOP_ONB TOP_ONB VSS 25f
CW_BOT_ON BOT_ON VSS 40f
CW_BOT_ONB BOT_ONB VSS 40f
CW_DRV_EN DRV_EN VSS 40f
CW_DRV_ENB DRV_ENB VSS 40f
