comparator decision delay at 2 mV beyond the threshold, trim codes -16, -1, 0 and +15

* INCLUDE
.include bench/comparator_common.sp

* OPTIONS
.options num_threads=1

* MEASURES
* For each code the control block first finds the threshold after a 0 decision (thr0)
* and after a 1 decision (thr1), because the SR latch state moves it. Each bisection step
* runs two decisions and reads the second, since the first after the operating point
* sits up to 4 mV away at the ends of the trim range. One transient then decides
* thr0 - 8 mV (DECISION = 0), thr0 + 2 mV (rise) and thr1 - 2 mV (fall).
* delay_ns is the worse of CLKC rising to DECISION rising and to DECISION falling.
* win_low is the winning output's lowest level while CLK1 is high, and win_hold
* its lowest level in the last 100 ps before CLK1 falls.

* PROBE
.save v(DECISION) v(VDDA) v(CLKC) v(CLK1) v(OUTP) v(OUTN) i(VICMP) i(VICK1) i(VISR)

.control
set num_threads=1
foreach code -16 -1 0 15

  * trim bits of the two's-complement code
  let trimcode = $code
  if trimcode < 0
    let trimcode = trimcode + 32
  end
  let bit4 = floor(trimcode / 16)
  let bit3 = floor(trimcode / 8) - 2 * floor(trimcode / 16)
  let bit2 = floor(trimcode / 4) - 2 * floor(trimcode / 8)
  let bit1 = floor(trimcode / 2) - 2 * floor(trimcode / 4)
  let bit0 = trimcode - 2 * floor(trimcode / 2)
  alterparam tb4 = $&bit4
  alterparam tb3 = $&bit3
  alterparam tb2 = $&bit2
  alterparam tb1 = $&bit1
  alterparam tb0 = $&bit0

  * thresholds after a 0 and after a 1
  foreach history 0 1
    let low = -64e-3
    let high = 64e-3
    let step = 0
    while step < 10
      let middle = (low + high) / 2
      let before = middle - 8e-3
      if $history = 1
        let before = middle + 8e-3
      end
      alterparam vin1 = $&before
      alterparam vin2 = $&middle
      reset
      tran 20p 12.9n
      let last = length(time) - 1
      if time[last] < 12.89e-9
        echo "error: transient did not reach the end of the decision"
        quit 1
      end
      if v(DECISION)[last] > v(VDDA)[last] / 2
        set decision = 1
      else
        set decision = 0
      end
      destroy all
      if $decision = 1
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    if high > 63.9e-3
      echo "error: threshold above +64 mV at code $code"
      quit 1
    end
    if low < -63.9e-3
      echo "error: threshold below -64 mV at code $code"
      quit 1
    end
    let threshold = (low + high) / 2
    if $history = 0
      set thr0 = $&threshold
    else
      set thr1 = $&threshold
    end
  end

  * three decisions
  let level1 = $thr0 - 8e-3
  let level2 = $thr0 + 2e-3
  let level3 = $thr1 - 2e-3
  alterparam vin1 = $&level1
  alterparam vin2 = $&level2
  alterparam vin3 = $&level3
  reset
  tran 10p 19n
  let last = length(time) - 1
  if time[last] < 18.99e-9
    echo "error: delay transient did not finish at code $code"
    quit 1
  end
  let half = v(VDDA)[0] / 2

  * A failed meas keeps the old value, so each result is preset to -1 and checked
  let trise = -1
  let tfall = -1
  let clk1up2 = -1
  let clk1down2 = -1
  let clk1up3 = -1
  let clk1down3 = -1
  meas tran trise trig v(CLKC) val=$&half rise=2 targ v(DECISION) val=$&half rise=1 td=8n
  meas tran tfall trig v(CLKC) val=$&half rise=3 targ v(DECISION) val=$&half fall=1 td=16n
  meas tran clk1up2 when v(CLK1)=$&half rise=2
  meas tran clk1down2 when v(CLK1)=$&half fall=2
  meas tran clk1up3 when v(CLK1)=$&half rise=3
  meas tran clk1down3 when v(CLK1)=$&half fall=3
  if trise <= 0 | tfall <= 0 | clk1up2 <= 0 | clk1down2 <= 0 | clk1up3 <= 0 | clk1down3 <= 0
    echo "error: a delay or CLK1 edge was not found at code $code"
    quit 1
  end
  if clk1down2 < clk1up2 | clk1down3 < clk1up3
    echo "error: CLK1 edges out of order at code $code"
    quit 1
  end
  let holdfrom2 = clk1down2 - 100e-12
  let holdfrom3 = clk1down3 - 100e-12
  let winlowrise = -1
  let winlowfall = -1
  let winholdrise = -1
  let winholdfall = -1
  meas tran winlowrise min v(OUTP) from=$&clk1up2 to=$&clk1down2
  meas tran winlowfall min v(OUTN) from=$&clk1up3 to=$&clk1down3
  meas tran winholdrise min v(OUTP) from=$&holdfrom2 to=$&clk1down2
  meas tran winholdfall min v(OUTN) from=$&holdfrom3 to=$&clk1down3
  if winlowrise < 0 | winlowfall < 0 | winholdrise < 0 | winholdfall < 0
    echo "error: a winning-output level was not found at code $code"
    quit 1
  end

  * supply current over the two whole cycles from 1.05 to 17.05 ns, one decision each
  let icmp = -1
  let ick1 = -1
  let isr = -1
  meas tran icmp avg i(VICMP) from=1.05n to=17.05n
  meas tran ick1 avg i(VICK1) from=1.05n to=17.05n
  meas tran isr avg i(VISR) from=1.05n to=17.05n

  let delay = 1e9 * trise
  if tfall > trise
    let delay = 1e9 * tfall
  end
  let risens = 1e9 * trise
  let fallns = 1e9 * tfall
  let threshold0 = 1000 * $thr0
  let threshold1 = 1000 * $thr1
  let cmpua = 1e6 * icmp
  let ck1ua = 1e6 * ick1
  let srua = 1e6 * isr
  echo "trim_code = $code"
  echo "threshold_after0_mv = $&threshold0"
  echo "threshold_after1_mv = $&threshold1"
  echo "rise_ns = $&risens"
  echo "fall_ns = $&fallns"
  echo "win_low_rise_v = $&winlowrise"
  echo "win_low_fall_v = $&winlowfall"
  echo "win_hold_rise_v = $&winholdrise"
  echo "win_hold_fall_v = $&winholdfall"
  echo "comparator_current_ua = $&cmpua"
  echo "clk1_gen_current_ua = $&ck1ua"
  echo "sr_latch_current_ua = $&srua"
  echo "delay_ns = $&delay"
  destroy all
end
.endc

.end
