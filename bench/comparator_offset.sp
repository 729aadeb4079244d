comparator input offset at trim code 0, on the converter's floating top plates

* INCLUDE
.include bench/comparator_front.sp

* OPTIONS
.options num_threads=1

* MEASURES
* The offset is the trial level vd at which the decision changes, found by bisection in one
* transient. Each step is one decision that follows the step before it. The first decision of
* a conversion follows the idle reset and is never read, so a step that falls on it decides
* its level twice and reads the second.
* VVD is written again before every decision from the instant where the transient stopped,
* because ngspice drops an alter line of several kilobytes without a word. Every time in it is
* a whole multiple of 0.1 ns below 100 us, which the six digits of $& hold exactly.

* PROBE
.save v(DECISION) v(VDDA)

.control
set num_threads=1
* 50 ps steps leave the threshold within about 0.2 mV of 25 ps ones (time_step at 50 ps),
* well below the several mV of the offset's sigma, at half the cost of 120 samples.
set maxstep = 50p

let slot = 0
let previous = 0
let until = 0
let low = -64e-3
let high = 64e-3
let step = 0
while step < 12
  let middle = (low + high) / 2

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

* An offset at either end of the search is out of range, not a figure
if high > 63.9e-3
  echo "error: offset above +64 mV"
  quit 1
end
if low < -63.9e-3
  echo "error: offset below -64 mV"
  quit 1
end
let offset = 1000 * (low + high) / 2
echo "offset_mv = $&offset"
.endc

.end
