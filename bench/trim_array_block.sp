trim_array capacitance of OUTP and OUTN at each of the 32 trim codes

* OPTIONS
.options num_threads=1

* PARAMETERS
.param tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.param acp=1 acn=0

* FORCE
VDDA VDDA 0 {vdd}
VSS VSS 0 0

* Static trim levels from pins
VTRIM4 TRIM4_SRC 0 {tb4*vdd}
VTRIM3 TRIM3_SRC 0 {tb3*vdd}
VTRIM2 TRIM2_SRC 0 {tb2*vdd}
VTRIM1 TRIM1_SRC 0 {tb1*vdd}
VTRIM0 TRIM0_SRC 0 {tb0*vdd}
RTRIM4 TRIM4_SRC TRIM4 100
RTRIM3 TRIM3_SRC TRIM3 100
RTRIM2 TRIM2_SRC TRIM2 100
RTRIM1 TRIM1_SRC TRIM1 100
RTRIM0 TRIM0_SRC TRIM0 100

* Integration nodes held 0.2 V under the supply, as while the comparator integrates
VOUTP OUTP_SRC 0 DC {vdd-0.2} AC {acp}
VOUTN OUTN_SRC 0 DC {vdd-0.2} AC {acn}
ROUTP OUTP_SRC OUTP 10
ROUTN OUTN_SRC OUTN 10

* DUT
XTRIM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDDA VSS trim_array

* MEASURES
* Each node's capacitance to AC ground is the reactive current of its source at 1 MHz,
* with the other node held. step_ff is the mean change of C(OUTP) - C(OUTN) from one
* code to the next, printed as a magnitude (the difference falls as the code rises).
* dnl_steps is the largest distance of a single step from that mean, in mean steps, and
* total_spread_ff the range of C(OUTP) + C(OUTN) over the codes.

* PROBE
.save i(VOUTP) i(VOUTN)

.control
set num_threads=1
let omega = 2 * pi * 1e6
let code = -16
while code < 16

  * trim bits of the two's-complement code
  let trimcode = code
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

  alterparam acp = 1
  alterparam acn = 0
  reset
  ac lin 1 1meg 1meg
  let value = -1e15 * imag(i(VOUTP)) / omega
  set outp = $&value
  destroy all

  alterparam acp = 0
  alterparam acn = 1
  reset
  ac lin 1 1meg 1meg
  let value = -1e15 * imag(i(VOUTN)) / omega
  set outn = $&value
  destroy all

  if code = -16
    set outp_list = ( $outp )
    set outn_list = ( $outn )
  else
    set outp_list = ( $outp_list $outp )
    set outn_list = ( $outn_list $outn )
  end
  echo "code $&code: outp_ff = $outp outn_ff = $outn"
  let code = code + 1
end

compose outp_ff values $outp_list
compose outn_ff values $outn_list
if length(outp_ff) <> 32 | length(outn_ff) <> 32
  echo "error: a code is missing its capacitance"
  quit 1
end
if vecmin(outp_ff) <= 0 | vecmin(outn_ff) <= 0
  echo "error: a capacitance is not positive"
  quit 1
end

let difference = outp_ff - outn_ff
let total = outp_ff + outn_ff
let steps = difference[1,31] - difference[0,30]
let mean_step = mean(steps)
let stepff = abs(mean_step)
let dnl = vecmax(abs(steps - mean_step)) / stepff
let spread = vecmax(total) - vecmin(total)
let outp_zero = outp_ff[16]
let outn_zero = outn_ff[16]
echo "outp_code0_ff = $&outp_zero"
echo "outn_code0_ff = $&outn_zero"
echo "total_spread_ff = $&spread"
echo "step_ff = $&stepff"
echo "dnl_steps = $&dnl"
.endc

.end
