comparator offset at trim codes -16, 0 and +15, on the converter's floating top plates

* INCLUDE
.include bench/comparator_front.sp

* OPTIONS
.options num_threads=1

* MEASURES
* Each offset is a bisection of the trial level vd as in comparator_offset, and the three run
* one after another in one transient. The code changes 1 ns into the cycle that follows the
* last decision at the previous code.
* range_mv is the smaller of offset(+15) and -offset(-16), so it goes negative when either end
* lies on the wrong side of zero. step_mv is the mean trim step, (offset(+15) - offset(-16)) / 31,
* which the trim search must keep inside its window.

* PROBE
.save v(DECISION) v(VDDA)

.control
set num_threads=1
set maxstep = 25p

let slot = 0
let previous = 0
let until = 0
foreach code -16 0 15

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

  * BISECTION
  let low = -128e-3
  let high = 128e-3
  let step = 0
  while step < 14
    let middle = (low + high) / 2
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
      if index > 0
        let read = 1
      end
    end
    if v(DECISION)[last] > v(VDDA)[last] / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if high > 127.9e-3
    echo "error: offset above +128 mV at code $code"
    quit 1
  end
  if low < -127.9e-3
    echo "error: offset below -128 mV at code $code"
    quit 1
  end
  let offset = 1000 * (low + high) / 2
  if $code < 0
    set offset_m16 = $&offset
  end
  if $code = 0
    set offset_0 = $&offset
  end
  if $code > 0
    set offset_p15 = $&offset
  end
end

let upper = $offset_p15
let lower = -1 * ($offset_m16)
let range = upper
if lower < upper
  let range = lower
end
let trimstep = (upper + lower) / 31
echo "offset_m16_mv = $offset_m16"
echo "offset_0_mv = $offset_0"
echo "offset_p15_mv = $offset_p15"
echo "step_mv = $&trimstep"
echo "range_mv = $&range"
.endc

.end
