Sampler R*C over the input range, tracking

* INCLUDE

* OPTIONS
.options num_threads=1

* PARAMETERS
.param vcm = {vdd/2}
.param vswing = 0.5

* FORCE
VDDA vdda 0 {vdd}
VSS vss 0 0
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 10
VREFPS vrefp_src 0 {vcm + vswing}
RREFP vrefp_src vrefp 10
VREFNS vrefn_src 0 {vcm - vswing}
RREFN vrefn_src vrefn 10
VINS vin_src 0 dc {vcm - vswing} ac 1
RIN vin_src vin 100
VON on_src 0 {vdd}
VOFF off_src 0 0
RTOP on_src top_on 50
RTOPB off_src top_onb 50
RBOT on_src bot_on 50
RBOTB off_src bot_onb 50
RDRV off_src drv_en 50
RDRVB on_src drv_enb 50
RDATA off_src data 50

* DUT
XSAMPLER vin vcm top b7 b6 b5 b4 b3 b2 b1 b0 bd top_on top_onb bot_on bot_onb vdda vss sampler
XCDAC top b7 b6 b5 b4 b3 b2 b1 b0 bd data data data data data data data data data drv_en drv_enb
+ vrefp vrefn vdda vss cdac

* MEASURES
* The lag of each group's capacitor voltage behind the input is the sum of the R*C products in
* its charging path (its gate with its own plate load, plus the top switch with the whole array).
* It is read from the phase at 10 MHz, referred to the pins so that the source resistors drop out.
.control
set num_threads=1
save v(vin) v(vcm) v(top) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd)
op
let vlow = v(vcm) - 0.5
set vlow = "$&vlow"
destroy all

set rc_max = 0
set rc_level = 0
set rc_top = 0
set failed = 0
set step = 0
repeat 21
  let level = $vlow + 0.05 * $step
  set level = "$&level"
  alter vins dc = $level
  ac lin 1 10e6 10e6

  * top-plate switch alone, for reference
  let top_ps = 1e12 * mag((v(top) - v(vcm)) / (v(vin) - v(vcm))) / (2 * pi * 10e6)
  if top_ps gt $rc_top
    set rc_top = "$&top_ps"
  end

  foreach node b7 b6 b5 b4 b3 b2 b1 b0 bd
    let lag_ps = -1e12 * ph((v($node) - v(top)) / (v(vin) - v(vcm))) / (2 * pi * 10e6)
    let sane = (lag_ps gt 0) * (lag_ps lt 5000)
    if sane lt 0.5
      echo sampler_rc: garbled lag at $node, level $level V
      set failed = 1
    end
    if lag_ps gt $rc_max
      set rc_max = "$&lag_ps"
      set rc_level = $level
    end
  end

  destroy all
  let next = $step + 1
  set step = "$&next"
end

* A failed sweep prints no figure.
if $failed gt 0
  quit 1
end
if $step lt 21
  quit 1
end
echo rc_max_ps = $rc_max
echo rc_max_level_v = $rc_level
echo rc_top_ps = $rc_top
.endc

.end
