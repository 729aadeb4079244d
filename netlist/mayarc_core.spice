* Mayarc core

.subckt mayarc_core VDDA VSS VREFP VREFN VCM VINP VINN CLK TRACK CMP_EN
+ DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DECISION

* SAMPLING AND DAC, P SIDE
xsampler_p VINP VCM TOPP BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA VSS sampler
xcdac_p TOPP BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0 VSS
+ DRV_EN DRV_ENB VREFP VREFN VDDA VSS cdac

* SAMPLING AND DAC, N SIDE
* The n array gets the complement of the trial code and holds its dummy at VREFP.
xsampler_n VINN VCM TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA VSS sampler
xcdac_n TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0 VDDA
+ DRV_EN DRV_ENB VREFP VREFN VDDA VSS cdac

* COMPARATOR
* A top plate moves against its own input, so TOPN is the comparator's positive input
* and DECISION is 1 when VINP - VINN is above the trial level.
* The comparator, its CLK1 generator, trim array and SR latch are one drawn group.
xcomparator_group CLKC TOPN TOPP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DECISION VDDA VSS comparator_group

* CLOCKS AND PHASES
xclock_gen CLK TRACK CMP_EN CLKC TOP_ON TOP_ONB BOT_ON BOT_ONB DRV_EN DRV_ENB VDDA VSS clock_gen

* WIRE LOADS
* Estimated routing between the cells: top plates to the comparator, phases across both arrays.
Cw_topp TOPP VSS 6f
Cw_topn TOPN VSS 6f
Cw_clkc CLKC VSS 8f
Cw_decision DECISION VSS 10f
Cw_top_on TOP_ON VSS 25f
Cw_top_onb TOP_ONB VSS 25f
Cw_bot_on BOT_ON VSS 40f
Cw_bot_onb BOT_ONB VSS 40f
Cw_drv_en DRV_EN VSS 40f
Cw_drv_enb DRV_ENB VSS 40f

* REFERENCE DECOUPLING
* Thin-oxide gate capacitors, about 1.4 pF each. VREFN sits near 0.4 V, below an NMOS threshold,
* so its capacitors are PMOS with the channel side on VDDA.
xdecap_vrefp1 VSS VREFP VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vrefp2 VSS VREFP VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vrefp3 VSS VREFP VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vrefp4 VSS VREFP VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vrefn1 VDDA VREFN VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vrefn2 VDDA VREFN VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vrefn3 VDDA VREFN VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vrefn4 VDDA VREFN VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vcm1 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdecap_vcm2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0

.ends mayarc_core
