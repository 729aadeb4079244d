Comparator group decision delay at 2 mV of either sign, CLKC to DECISION with the core's loads

* OPTIONS
.options num_threads=1

* PARAMETERS
.param vin1=-8m vin2=2m vin3=-2m

* FORCE
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VSS VSS 0 0

* CLKC as clock_gen gives it, rising at 1, 9 and 17 ns for 3.9 ns, through a 50 ohm driver
VCLKC CLKC_SRC 0 PULSE(0 {vdd} 1n 100p 100p 3.8n 8n)
RCLKC CLKC_SRC CLKC 50

* Input INP - INN for the decisions at 1, 9 and 17 ns, changed while the comparator resets
VINP INP_SRC 0 PWL(0 {vdd/2+vin1/2} 6n {vdd/2+vin1/2} 6.1n {vdd/2+vin2/2} 14n {vdd/2+vin2/2} 14.1n {vdd/2+vin3/2})
VINN INN_SRC 0 PWL(0 {vdd/2-vin1/2} 6n {vdd/2-vin1/2} 6.1n {vdd/2-vin2/2} 14n {vdd/2-vin2/2} 14.1n {vdd/2-vin3/2})
RINP INP_SRC INP 100
RINN INN_SRC INN 100

* Trim code 0
VTRIM TRIM0 0 0

* DUT
XGROUP CLKC INP INN TRIM0 TRIM0 TRIM0 TRIM0 TRIM0 DECISION VDDA VSS comparator_group

* LOADS
* The core's wire loads on CLKC and DECISION, and the SAR logic's input buffer on DECISION
CCLKC CLKC VSS 8f
CDECISION DECISION VSS 10f
XBUF DECISION VSS VSS VDDD VDDD DECISION_BUFFERED sky130_fd_sc_hd__buf_2

* DAC top plate, 3 x 249 fF = 0.75 pF a side
XCTP1 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTP2 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTP3 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN1 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN2 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN3 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* MEASURES
* The threshold is found first after each history, because code 0 leaves half a trim step of
* offset by design and the SR latch's state moves it. Each bisection step decides 8 mV to the
* side of its level first and reads DECISION after the second decision, before CLKC falls.
* One transient then decides thr0 - 8 mV (DECISION = 0), thr0 + 2 mV (DECISION rises at the
* second CLKC edge) and thr1 - 2 mV (DECISION falls at the third). Both outputs cross vdd/2
* together before the latch decides, so the delay is taken to DECISION and never to an output.
* delay_ns is the worse of CLKC rising through vdd/2 to DECISION rising and to DECISION falling
* through vdd/2.

* PROBE
.save v(VDDA) v(CLKC) v(DECISION)

.control
set num_threads=1

* THRESHOLDS
foreach history 0 1
  let low = -16e-3
  let high = 16e-3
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
    tran 20p 12.5n
    let last = length(time) - 1
    if time[last] < 12.49e-9
      echo "error: a threshold transient did not reach 12.5 ns"
      quit 1
    end
    if v(DECISION)[last] > v(VDDA)[last] / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if high > 15.9e-3 | low < -15.9e-3
    echo "error: threshold outside +/-16 mV after a $history"
    quit 1
  end
  if $history = 0
    let threshold0 = (low + high) / 2
  else
    let threshold1 = (low + high) / 2
  end
end
let first = threshold0 - 8e-3
let second = threshold0 + 2e-3
let third = threshold1 - 2e-3
alterparam vin1 = $&first
alterparam vin2 = $&second
alterparam vin3 = $&third
reset

* DELAYS
tran 10p 19n
let last = length(time) - 1
if time[last] < 18.99e-9
  echo "error: transient did not reach 19 ns"
  quit 1
end
let half = v(VDDA)[0] / 2

* A failed meas keeps the old value, so each result is preset to -1 and checked
let decision1 = -1
let trise = -1
let tfall = -1
meas tran decision1 find v(DECISION) at=8.9n
meas tran trise trig v(CLKC) val=$&half rise=2 targ v(DECISION) val=$&half rise=1 td=8n
meas tran tfall trig v(CLKC) val=$&half rise=3 targ v(DECISION) val=$&half fall=1 td=16n
if decision1 < 0 | decision1 > half
  echo "error: DECISION was not 0 after the first decision"
  quit 1
end
if trise <= 0 | trise > 3.9e-9
  echo "error: DECISION did not rise during the +2 mV decision"
  quit 1
end
if tfall <= 0 | tfall > 3.9e-9
  echo "error: DECISION did not fall during the -2 mV decision"
  quit 1
end

let positive = 1e9 * trise
let negative = 1e9 * tfall
let delay = positive
if negative > positive
  let delay = negative
end
let after0 = 1e3 * threshold0
let after1 = 1e3 * threshold1
echo "threshold_after0_mv = $&after0"
echo "threshold_after1_mv = $&after1"
echo "delay_pos_ns = $&positive"
echo "delay_neg_ns = $&negative"
echo "delay_ns = $&delay"
.endc

.end
