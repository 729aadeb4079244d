Comparator decision delay at 2 mV of either sign, with its DAC, trim, CLK1 and latch loads

* OPTIONS
.options num_threads=1

* PARAMETERS
.param vin1=-8m vin2=2m vin3=-2m

* FORCE
VDDA VDDA 0 {vdd}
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
XCMP CLKC CLK1 INP INN OUTP OUTN VDDA VSS comparator

* Loads as in the converter: CLK1 from its generator, the trim array at code 0, the SR latch's
* inputs and the routes between them
XCK1 CLKC CLK1 VDDA VSS clk1_gen
XTRIM TRIM0 TRIM0 TRIM0 TRIM0 TRIM0 OUTP OUTN VDDA VSS trim_array
* The SR latch's input inverters as its schematic draws them, with the latch's gates on their
* outputs (a 3 um PMOS and a 1 um NMOS, about 5 fF), since this cell's configuration holds no latch
XMPS S OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNS S OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPR R OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNR R OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
CS S VSS 5f
CR R VSS 5f

* Routes to the trim array and the SR latch, about 21 um of metal 2 on each output, and
* 10 um from clk1_gen with the comparator's CLK1 bus
CW_OUTP OUTP VSS 2.5f
CW_OUTN OUTN VSS 2.5f
CW_CLK1 CLK1 VSS 6f

* DAC top plate, 3 x 249 fF = 0.75 pF a side
XCTP1 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTP2 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTP3 INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN1 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN2 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCTN3 INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* MEASURES
* The threshold is found first after each history, because code 0 leaves half a trim step of
* offset by design, which is about 2 mV at tt. Each bisection step decides 8 mV to the side of
* its level first and reads the second decision from OUTP and OUTN before CLKC falls.
* The first decision (-8 mV) only sets a history. INP > INN discharges OUTN first, so OUTN
* loses at +2 mV (second decision, CLKC at 9 ns) and OUTP at -2 mV (third, 17 ns).
* Both outputs fall through vdd/2 together, within about 10 ps, before the latch has decided, so
* delay_ns is the worse of CLKC rising through vdd/2 to |OUTP - OUTN| reaching vdd/2, where the
* latch has resolved. The winning output must be back above vdd/2 before CLK1 falls.

* PROBE
.save v(VDDA) v(CLKC) v(CLK1) v(OUTP) v(OUTN)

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
    if v(OUTN)[last] < v(OUTP)[last]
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
let clkc2 = -1
let clkc3 = -1
let splitpos = -1
let splitneg = -1
let clk1down2 = -1
let clk1down3 = -1
let split = v(OUTP) - v(OUTN)
meas tran clkc2 when v(CLKC)=$&half rise=2
meas tran clkc3 when v(CLKC)=$&half rise=3
meas tran clk1down2 when v(CLK1)=$&half fall=2
meas tran clk1down3 when v(CLK1)=$&half fall=3
meas tran splitpos when split=$&half rise=1 td=9n
let negativehalf = -1 * half
meas tran splitneg when split=$&negativehalf fall=1 td=17n
if clkc2 <= 0 | clkc3 <= 0 | clk1down2 <= 0 | clk1down3 <= 0
  echo "error: a CLKC or CLK1 edge was not found"
  quit 1
end
if splitpos <= clkc2 | splitpos > clk1down2
  echo "error: OUTP - OUTN did not reach vdd/2 during the +2 mV decision"
  quit 1
end
if splitneg <= clkc3 | splitneg > clk1down3
  echo "error: OUTN - OUTP did not reach vdd/2 during the -2 mV decision"
  quit 1
end

* the winning output, which dips with the other while both integrate, must be back above
* vdd/2 in the last 100 ps before CLK1 falls
let holdfrom2 = clk1down2 - 100e-12
let holdfrom3 = clk1down3 - 100e-12
let winhold2 = -1
let winhold3 = -1
meas tran winhold2 min v(OUTP) from=$&holdfrom2 to=$&clk1down2
meas tran winhold3 min v(OUTN) from=$&holdfrom3 to=$&clk1down3
if winhold2 < half | winhold3 < half
  echo "error: the winning output was not back above vdd/2 before CLK1 fell"
  quit 1
end
let winhold = winhold2
if winhold3 < winhold2
  let winhold = winhold3
end

let positive = 1e9 * (splitpos - clkc2)
let negative = 1e9 * (splitneg - clkc3)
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
echo "win_hold_v = $&winhold"
echo "delay_ns = $&delay"
.endc

.end
