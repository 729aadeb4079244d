* Mayarc threshold shift with the previous decision on floating top plates

* INCLUDE
.include ../netlist/mayarc_core.spice

* OPTIONS
* Inputs and codes change by alter, because reset sets the kit's models up again, which
* costs more than the two decisions.
.options num_threads=1

* PARAMETERS
* One conversion: tracking ends at the edge of 12 ns, the first decision falls in the
* comparison of 16 to 20 ns at code first, the second in 24 to 28 ns at code 160, whose
* trial level is +0.25 V. Code 224 before it decides 0 and code 128 decides 1, each well
* clear of the input, and each reaches 160 by switching one bit.
.param vd=0.25
.param first=224
.param bit7={floor(first/128)}
.param bit6={floor(first/64)-2*floor(first/128)}
.param bit5={floor(first/32)-2*floor(first/64)}

* FORCE
Vvdda VDDA 0 {vdd}
Vvddd VDDD 0 {vdd}
Vvrefp vrefp_source 0 {vdd/2+0.5}
Rvrefp vrefp_source VREFP 10
Vvrefn vrefn_source 0 {vdd/2-0.5}
Rvrefn vrefn_source VREFN 10
Vvcm vcm_source 0 {vdd/2}
Rvcm vcm_source VCM 10
Vinp vinp_source 0 {vdd/2+vd/2}
Rinp vinp_source VINP 100
Vinn vinn_source 0 {vdd/2-vd/2}
Rinn vinn_source VINN 100
Vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
Rclk clk_source CLK 50

* Logic levels through kit buffers, 1.3 ns after their clock edges
Vtrack track_logic 0 pwl(0 {vdd} 13.3n {vdd} 13.35n 0)
Vcmp_en cmp_en_logic 0 pwl(0 0 13.3n 0 13.35n {vdd})
Vdacp7 dacp7_logic 0 pwl(0 {bit7*vdd} 21.3n {bit7*vdd} 21.35n {vdd})
Vdacp6 dacp6_logic 0 pwl(0 {bit6*vdd} 21.3n {bit6*vdd} 21.35n 0)
Vdacp5 dacp5_logic 0 pwl(0 {bit5*vdd} 21.3n {bit5*vdd} 21.35n {vdd})
Vdacn7 dacn7_logic 0 pwl(0 {(1-bit7)*vdd} 21.3n {(1-bit7)*vdd} 21.35n 0)
Vdacn6 dacn6_logic 0 pwl(0 {(1-bit6)*vdd} 21.3n {(1-bit6)*vdd} 21.35n {vdd})
Vdacn5 dacn5_logic 0 pwl(0 {(1-bit5)*vdd} 21.3n {(1-bit5)*vdd} 21.35n 0)
xtrack track_logic 0 0 VDDD VDDD TRACK sky130_fd_sc_hd__buf_2
xcmp_en cmp_en_logic 0 0 VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_2
xdacp7 dacp7_logic 0 0 VDDD VDDD DACP7 sky130_fd_sc_hd__buf_2
xdacp6 dacp6_logic 0 0 VDDD VDDD DACP6 sky130_fd_sc_hd__buf_2
xdacp5 dacp5_logic 0 0 VDDD VDDD DACP5 sky130_fd_sc_hd__buf_2
xdacn7 dacn7_logic 0 0 VDDD VDDD DACN7 sky130_fd_sc_hd__buf_2
xdacn6 dacn6_logic 0 0 VDDD VDDD DACN6 sky130_fd_sc_hd__buf_2
xdacn5 dacn5_logic 0 0 VDDD VDDD DACN5 sky130_fd_sc_hd__buf_2
xhigh VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
xlow 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* DUT
xcore VDDA 0 VREFP VREFN VCM VINP VINN CLK TRACK CMP_EN
+ DACP7 DACP6 DACP5 LOW LOW LOW LOW LOW
+ DACN7 DACN6 DACN5 HIGH HIGH HIGH HIGH HIGH
+ LOW LOW LOW LOW LOW DECISION mayarc_core
xdecision_load DECISION 0 0 VDDD VDDD DECISION_BUFFERED sky130_fd_sc_hd__buf_2

* PROBE
.save v(DECISION) v(VDDA)

* MEASURES
* For each first code the second decision's threshold is found by bisection of the input,
* 10 steps over 0.25 V +/- 16 mV (31 uV). Both first decisions are checked, so a first
* decision that went the wrong way stops the run instead of measuring the wrong history.
.control
set num_threads=1
let supply = @vvdda[dc]
foreach code 224 128
  let bit7 = floor($code / 128)
  let bit6 = floor($code / 64) - 2 * floor($code / 128)
  let bit5 = floor($code / 32) - 2 * floor($code / 64)
  let p7 = bit7 * supply
  let p6 = bit6 * supply
  let p5 = bit5 * supply
  let n7 = supply - p7
  let n6 = supply - p6
  let n5 = supply - p5
  alter @vdacp7[pwl] = [ 0 $&p7 21.3e-9 $&p7 21.35e-9 $&supply ]
  alter @vdacp6[pwl] = [ 0 $&p6 21.3e-9 $&p6 21.35e-9 0 ]
  alter @vdacp5[pwl] = [ 0 $&p5 21.3e-9 $&p5 21.35e-9 $&supply ]
  alter @vdacn7[pwl] = [ 0 $&n7 21.3e-9 $&n7 21.35e-9 0 ]
  alter @vdacn6[pwl] = [ 0 $&n6 21.3e-9 $&n6 21.35e-9 $&supply ]
  alter @vdacn5[pwl] = [ 0 $&n5 21.3e-9 $&n5 21.35e-9 0 ]
  let low = 0.234
  let high = 0.266
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    let plus = supply / 2 + middle / 2
    let minus = supply / 2 - middle / 2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 20p 28n
    let last = length(time) - 1
    if time[last] < 27.99e-9
      echo "error: transient did not reach the second decision"
      quit 1
    end
    meas tran firstlevel find v(DECISION) at=19.9n
    meas tran secondlevel find v(DECISION) at=27.9n
    let expected = ($code eq 128)
    let seen = (firstlevel gt supply / 2)
    if seen ne expected
      echo "error: the first decision at code $code was not the expected history"
      quit 1
    end
    if secondlevel > supply / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if high > 0.2659
    echo "error: threshold above the bisection window at first code $code"
    quit 1
  end
  if low < 0.2341
    echo "error: threshold below the bisection window at first code $code"
    quit 1
  end
  if $code = 224
    let threshold0 = (low + high) / 2
  else
    let threshold1 = (low + high) / 2
  end
end
let after0_mv = (threshold0 - 0.25) * 1e3
let after1_mv = (threshold1 - 0.25) * 1e3
let shift_mv = abs(threshold1 - threshold0) * 1e3
echo threshold_after0_mv = $&after0_mv
echo threshold_after1_mv = $&after1_mv
echo shift_mv = $&shift_mv
quit 0
.endc
.end
