comparator decision delay at 2 mV beyond the threshold, trim codes -16, -1, 0 and +15, on the converter's floating top plates

* INCLUDE
.include bench/comparator_front.sp

* OPTIONS
.options num_threads=1

* MEASURES
* For each code a bisection of the trial level vd finds the threshold, one decision a step as
* in comparator_offset, and three decisions follow in the same conversion: threshold - 8 mV
* (DECISION = 0), threshold + 2 mV (rise) and threshold - 2 mV (fall). A decision that would
* fall on the first of a conversion is preceded by one more at its level, and the three are
* kept together in one conversion by decisions at threshold - 8 mV.
* delay_ns is the worse of CLKC rising to DECISION rising and to DECISION falling, all through
* vdd/2. win_low is the winning output's lowest level while CLK1 is high, and win_hold its
* lowest level in the last 100 ps before CLK1 falls. group_current_ua is the group's supply
* current over the cycles of the rise and the fall.

* PROBE
.save v(DECISION) v(VDDA) v(CLKC) v(xgroup.clk1) v(xgroup.outp) v(xgroup.outn) i(VIGROUP)

.control
set num_threads=1
set maxstep = 25p

let slot = 0
let previous = 0
let until = 0
foreach code -16 -1 0 15

  * TRIM BITS
  let trimcode = $code
  if trimcode < 0
    let trimcode = trimcode + 32
  end
  let bit4 = floor(trimcode / 16)
  let bit3 = floor(trimcode / 8) - 2 * floor(trimcode / 16)
  let bit2 = floor(trimcode / 4) - 2 * floor(trimcode / 8)
  let bit1 = floor(trimcode / 2) - 2 * floor(trimcode / 4)
  let bit0 = trimcode - 2 * floor(trimcode / 2)
  if slot = 0
    alter @vtrim4[pwl] = [ 0 $&bit4 1 $&bit4 ]
    alter @vtrim3[pwl] = [ 0 $&bit3 1 $&bit3 ]
    alter @vtrim2[pwl] = [ 0 $&bit2 1 $&bit2 ]
    alter @vtrim1[pwl] = [ 0 $&bit1 1 $&bit1 ]
    alter @vtrim0[pwl] = [ 0 $&bit0 1 $&bit0 ]
  else
    let switch = until + 1.1e-9
    let switched = switch + 0.1e-9
    alter @vtrim4[pwl] = [ $&until $&was4 $&switch $&was4 $&switched $&bit4 ]
    alter @vtrim3[pwl] = [ $&until $&was3 $&switch $&was3 $&switched $&bit3 ]
    alter @vtrim2[pwl] = [ $&until $&was2 $&switch $&was2 $&switched $&bit2 ]
    alter @vtrim1[pwl] = [ $&until $&was1 $&switch $&was1 $&switched $&bit1 ]
    alter @vtrim0[pwl] = [ $&until $&was0 $&switch $&was0 $&switched $&bit0 ]
  end
  let was4 = bit4
  let was3 = bit3
  let was2 = bit2
  let was1 = bit1
  let was0 = bit0

  * BISECTION, THEN THE THREE DECISIONS
  * phase 0 bisects; phase 1 decides threshold - 8 mV until the next slot leaves room for the
  * other two; phases 2 and 3 are the rise and the fall
  let low = -64e-3
  let high = 64e-3
  let step = 0
  let phase = 0
  while phase < 4
    let middle = (low + high) / 2
    if phase = 1
      let middle = threshold - 8e-3
    end
    if phase = 2
      let middle = threshold + 2e-3
    end
    if phase = 3
      let middle = threshold - 2e-3
    end

    * DECISION
    let read = 0
    while read = 0
      let conversion = floor(slot / 8)
      let index = slot - 8 * conversion
      let begin = 80e-9 * conversion + 8e-9 * (index + 2)
      set points = ( $&until $&previous )
      if index = 0
        let clear = 80e-9 * conversion + 2e-9
        let cleared = clear + 0.1e-9
        set points = ( $points $&clear $&previous $&cleared 0 )
        let previous = 0
      end
      let change = begin + 2e-9
      let changed = change + 0.1e-9
      set points = ( $points $&change $&previous $&changed $&middle )
      let previous = middle
      alter @vvd[pwl] = [ $points ]
      let until = begin + 7.9e-9
      stop when time = $&until
      if slot = 0
        tran 20p 100u 0 $maxstep
      else
        resume
      end
      delete all
      let last = length(time) - 1
      if time[last] < until - 1e-12
        echo "error: the transient stopped before the decision at $&until s"
        quit 1
      end
      let slot = slot + 1
      if index > 0 | phase = 1
        let read = 1
      end
    end
    let decided = 0
    if v(DECISION)[last] > v(VDDA)[last] / 2
      let decided = 1
    end

    if phase = 0
      if decided = 1
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
      if step = 10
        if high > 63.9e-3
          echo "error: threshold above +64 mV at code $code"
          quit 1
        end
        if low < -63.9e-3
          echo "error: threshold below -64 mV at code $code"
          quit 1
        end
        let threshold = (low + high) / 2
        let phase = 1
      end
    else
      if phase = 1
        if decided = 1
          echo "error: DECISION is 1 at 8 mV below the threshold at code $code"
          quit 1
        end
        if index < 6
          let phase = 2
          let risebegin = begin + 8e-9
          let fallbegin = begin + 16e-9
        end
      else
        let phase = phase + 1
      end
    end
  end
  let half = v(VDDA)[0] / 2

  * A failed meas keeps the old value, so each result is preset to -1 and checked
  let trise = -1
  let tfall = -1
  let clk1uprise = -1
  let clk1downrise = -1
  let clk1upfall = -1
  let clk1downfall = -1
  meas tran trise trig v(CLKC) val=$&half rise=1 td=$&risebegin targ v(DECISION) val=$&half rise=1 td=$&risebegin
  meas tran tfall trig v(CLKC) val=$&half rise=1 td=$&fallbegin targ v(DECISION) val=$&half fall=1 td=$&fallbegin
  meas tran clk1uprise when v(xgroup.clk1)=$&half rise=1 td=$&risebegin
  meas tran clk1downrise when v(xgroup.clk1)=$&half fall=1 td=$&risebegin
  meas tran clk1upfall when v(xgroup.clk1)=$&half rise=1 td=$&fallbegin
  meas tran clk1downfall when v(xgroup.clk1)=$&half fall=1 td=$&fallbegin
  if trise <= 0 | tfall <= 0 | clk1uprise <= 0 | clk1downrise <= 0 | clk1upfall <= 0 | clk1downfall <= 0
    echo "error: a delay or CLK1 edge was not found at code $code"
    quit 1
  end
  if trise > 3.9e-9 | tfall > 3.9e-9
    echo "error: DECISION did not change within the comparison at code $code"
    quit 1
  end
  if clk1downrise < clk1uprise | clk1downfall < clk1upfall | clk1downrise > fallbegin
    echo "error: CLK1 edges out of order at code $code"
    quit 1
  end
  let holdrise = clk1downrise - 100e-12
  let holdfall = clk1downfall - 100e-12
  let winlowrise = -1
  let winlowfall = -1
  let winholdrise = -1
  let winholdfall = -1
  meas tran winlowrise min v(xgroup.outp) from=$&clk1uprise to=$&clk1downrise
  meas tran winlowfall min v(xgroup.outn) from=$&clk1upfall to=$&clk1downfall
  meas tran winholdrise min v(xgroup.outp) from=$&holdrise to=$&clk1downrise
  meas tran winholdfall min v(xgroup.outn) from=$&holdfall to=$&clk1downfall
  if winlowrise < 0 | winlowfall < 0 | winholdrise < 0 | winholdfall < 0
    echo "error: a winning-output level was not found at code $code"
    quit 1
  end
  let currentto = fallbegin + 8e-9
  let igroup = -1
  meas tran igroup avg i(VIGROUP) from=$&risebegin to=$&currentto

  let delay = 1e9 * trise
  if tfall > trise
    let delay = 1e9 * tfall
  end
  let risens = 1e9 * trise
  let fallns = 1e9 * tfall
  let thresholdmv = 1000 * threshold
  let groupua = 1e6 * abs(igroup)
  echo "trim_code = $code"
  echo "threshold_mv = $&thresholdmv"
  echo "rise_ns = $&risens"
  echo "fall_ns = $&fallns"
  echo "win_low_rise_v = $&winlowrise"
  echo "win_low_fall_v = $&winlowfall"
  echo "win_hold_rise_v = $&winholdrise"
  echo "win_hold_fall_v = $&winholdfall"
  echo "group_current_ua = $&groupua"
  echo "delay_ns = $&delay"
end
.endc

.end
