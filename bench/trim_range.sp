comparator offset at trim codes -16, 0 and +15

* INCLUDE
.include bench/comparator_common.sp

* OPTIONS
.options num_threads=1

* MEASURES
* Each offset is a bisection as in comparator_offset, on a decision that follows one 8 mV lower.
* range_mv is the smaller of offset(+15) and -offset(-16), so it goes negative
* when either end lies on the wrong side of zero. step_mv is the mean trim step,
* (offset(+15) - offset(-16)) / 31, which the trim search must keep inside its window.

* PROBE
.save v(DECISION) v(VDDA)

.control
set num_threads=1
foreach code -16 0 15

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

  let low = -128e-3
  let high = 128e-3
  let step = 0
  while step < 14
    let middle = (low + high) / 2
    let before = middle - 8e-3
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
