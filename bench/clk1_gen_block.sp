CLK1 pulse width and delay, clk1_gen loaded by the ten comparator footers

* OPTIONS
.options num_threads=1

* FORCE
VDDA VDDA 0 {vdd}
VSS VSS 0 0
VICK1 VDDA VDDA_CK1 0

* CLKC as clock_gen gives it, high for 3.9 ns of every 8 ns at 50 %, rising at 1, 9 and 17 ns
VCLKC CLKC_SRC 0 PULSE(0 {vdd} 1n 100p 100p 3.8n 8n)
RCLKC CLKC_SRC CLKC 50

* DUT
XCK1 CLKC CLK1 VDDA_CK1 VSS clk1_gen

* Comparator footers on CLK1, each over an inner node precharged on CLKC as in the comparator
XFN0 XF0 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFN1 XF1 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFN2 XF2 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFN3 XF3 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFN4 XF4 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFP0 YF0 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFP1 YF1 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFP2 YF2 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFP3 YF3 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XFP4 YF4 CLK1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.42 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPN0 XF0 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPN1 XF1 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPN2 XF2 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPN3 XF3 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPN4 XF4 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPP0 YF0 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPP1 YF1 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPP2 YF2 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPP3 YF3 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPP4 YF4 CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* Route from clk1_gen to the comparator, 10 um, with the comparator's CLK1 bus
CW_CLK1 CLK1 VSS 6f

* MEASURES
* Edges of the third pulse, CLKC rising at 17 ns, after two whole cycles from the operating point.
* width_ns is CLK1's pulse at vdd/2 and rise_ns runs from CLKC to CLK1, both at vdd/2.

* PROBE
.save v(VDDA) v(CLKC) v(CLK1) i(VICK1)

.control
set num_threads=1
tran 5p 25n
let last = length(time) - 1
if time[last] < 24.99e-9
  echo "error: transient did not reach 25 ns"
  quit 1
end
let half = v(VDDA)[0] / 2

* A failed meas keeps the old value, so each result is preset to -1 and checked
let clkcup = -1
let clk1up = -1
let clk1down = -1
let clk1peak = -1
let current = -1
meas tran clkcup when v(CLKC)=$&half rise=3
meas tran clk1up when v(CLK1)=$&half rise=3
meas tran clk1down when v(CLK1)=$&half fall=3
if clkcup <= 0 | clk1up <= 0 | clk1down <= 0
  echo "error: a CLKC or CLK1 edge of the third pulse was not found"
  quit 1
end
if clk1down < clk1up | clk1up < clkcup
  echo "error: CLK1 edges out of order"
  quit 1
end
meas tran clk1peak max v(CLK1) from=$&clk1up to=$&clk1down
meas tran current avg i(VICK1) from=9n to=25n

let widthns = 1e9 * (clk1down - clk1up)
let risens = 1e9 * (clk1up - clkcup)
let peakv = clk1peak
let currentua = 1e6 * abs(current)
echo "clk1_peak_v = $&peakv"
echo "current_ua = $&currentua"
echo "rise_ns = $&risens"
echo "width_ns = $&widthns"
.endc

.end
