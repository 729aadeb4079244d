comparator input offset at trim code 0

* INCLUDE
.include bench/comparator_common.sp

* OPTIONS
.options num_threads=1

* MEASURES
* The offset is found by bisection in the control block. Each step resets and runs two
* decisions, vin2 - 8 mV and then vin2, and reads the second from DECISION. The first
* decision after the operating point sits up to 4 mV away at the ends of the trim range,
* so only a decision that follows another one is used.

* PROBE
.save v(DECISION) v(VDDA)

.control
set num_threads=1
let low = -64e-3
let high = 64e-3
let step = 0
while step < 12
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
