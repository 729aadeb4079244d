* Both arrays in hold, capacitance of each top plate to every group

.csparam supply = {vdd}

* FORCE
Vvdda VDDA 0 {vdd}
Vvcm VCM 0 {vdd/2}
Vvinp VINP 0 {vdd/2}
Vvinn VINN 0 {vdd/2}
Vtop_on TOP_ON 0 0
Vtop_onb TOP_ONB 0 {vdd}
Vbot_on BOT_ON 0 0
Vbot_onb BOT_ONB 0 {vdd}
Vdrv_en DRV_EN 0 {vdd}
Vdrv_enb DRV_ENB 0 0

* Each array has its own reference sources, so that both sides are measured in one AC run.
* The p array switches a group to VREFP to measure it and the n array switches it to VREFN,
* as their trial codes do, and each dummy stays where the core ties it.
Vrefp_p VREFP_P 0 dc {vdd/2+0.5} ac 1
Vrefn_p VREFN_P 0 dc {vdd/2-0.5} ac 0
Vrefp_n VREFP_N 0 dc {vdd/2+0.5} ac 0
Vrefn_n VREFN_N 0 dc {vdd/2-0.5} ac 1

* Top plates held at VCM through the current sensors
Vsense_p TOPP VCM dc 0 ac 0
Vsense_n TOPN VCM dc 0 ac 0

* P DATA
Vdp7 DP7 0 0
Vdp6 DP6 0 0
Vdp5 DP5 0 0
Vdp4 DP4 0 0
Vdp3 DP3 0 0
Vdp2 DP2 0 0
Vdp1 DP1 0 0
Vdp0 DP0 0 0

* N DATA
Vdn7 DN7 0 {vdd}
Vdn6 DN6 0 {vdd}
Vdn5 DN5 0 {vdd}
Vdn4 DN4 0 {vdd}
Vdn3 DN3 0 {vdd}
Vdn2 DN2 0 {vdd}
Vdn1 DN1 0 {vdd}
Vdn0 DN0 0 {vdd}

* DUT
xsampler_p VINP VCM TOPP BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA 0 sampler
xcdac_p TOPP BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 0
+ DRV_EN DRV_ENB VREFP_P VREFN_P VDDA 0 cdac
xsampler_n VINN VCM TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA 0 sampler
xcdac_n TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VDDA
+ DRV_EN DRV_ENB VREFP_N VREFN_N VDDA 0 cdac

* MEASURES
* A sensor carries j*omega*C times the 1 V on the bottom plate, read at 1 MHz, where the
* drivers' resistance costs far less than 1 ppm.
.control
set num_threads=1
let omega = 2 * pi * 1e6

* GROUPS
foreach group 7 6 5 4 3 2 1 0
  alter vdp$group dc = $&supply
  alter vdn$group dc = 0
  ac lin 1 1e6 1e6
  let cap_p = imag(i(vsense_p)) / omega
  let cap_n = imag(i(vsense_n)) / omega
  echo cap_p_b$group = $&cap_p
  echo cap_n_b$group = $&cap_n
  destroy all
  alter vdp$group dc = 0
  alter vdn$group dc = $&supply
end

* DUMMIES
* Every group goes to the side's other reference, which is now the AC ground.
foreach group 7 6 5 4 3 2 1 0
  alter vdp$group dc = $&supply
  alter vdn$group dc = 0
end
alter @vrefp_p[acmag] = 0
alter @vrefn_p[acmag] = 1
alter @vrefp_n[acmag] = 1
alter @vrefn_n[acmag] = 0
ac lin 1 1e6 1e6
let cap_p = imag(i(vsense_p)) / omega
let cap_n = imag(i(vsense_n)) / omega
echo cap_p_dummy = $&cap_p
echo cap_n_dummy = $&cap_n
destroy all

* TOP PLATES
* The sensors drive the plates, so their current flows the other way.
alter @vrefn_p[acmag] = 0
alter @vrefp_n[acmag] = 0
alter @vsense_p[acmag] = 1
alter @vsense_n[acmag] = 1
ac lin 1 1e6 1e6
let cap_p = -imag(i(vsense_p)) / omega
let cap_n = -imag(i(vsense_n)) / omega
echo cap_p_top = $&cap_p
echo cap_n_top = $&cap_n
.endc
