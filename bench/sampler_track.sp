* One array tracking, lag of each group's capacitor voltage behind the input

.csparam vcm = {vdd/2}

* FORCE
Vvdda VDDA 0 {vdd}
Vvcms vcm_source 0 {vdd/2}
Rvcm vcm_source VCM 10
Vrefps vrefp_source 0 {vdd/2+0.5}
Rrefp vrefp_source VREFP 10
Vrefns vrefn_source 0 {vdd/2-0.5}
Rrefn vrefn_source VREFN 10
Vins vin_source 0 dc {vdd/2-0.5} ac 1
Rin vin_source VIN 100
Vtop_on TOP_ON 0 {vdd}
Vtop_onb TOP_ONB 0 0
Vbot_on BOT_ON 0 {vdd}
Vbot_onb BOT_ONB 0 0
Vdrv_en DRV_EN 0 0
Vdrv_enb DRV_ENB 0 {vdd}

* DUT
* The p array, with its dummy data tied low as in the core
xsampler VIN VCM TOP B7 B6 B5 B4 B3 B2 B1 B0 BD TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA 0 sampler
xcdac TOP B7 B6 B5 B4 B3 B2 B1 B0 BD 0 0 0 0 0 0 0 0 0
+ DRV_EN DRV_ENB VREFP VREFN VDDA 0 cdac

* MEASURES
* The lag is read from the phase at 10 MHz and referred to the pins, so that the source
* resistors drop out.
.control
set num_threads=1
let omega = 2 * pi * 10e6
let step = 0
repeat 21
  let level = vcm - 0.5 + 0.05 * step
  alter vins dc = $&level
  ac lin 1 10e6 10e6
  set index = "$&step"
  echo level_{$index} = $&level
  foreach group b7 b6 b5 b4 b3 b2 b1 b0 bd
    let lag = -ph((v($group) - v(top)) / (v(vin) - v(vcm))) / omega
    echo lag_{$index}_$group = $&lag
  end
  destroy all
  let step = step + 1
end
.endc
