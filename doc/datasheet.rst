Mayarc datasheet
================

Mayarc is an 8-bit, 12.5 MS/s differential successive-approximation ADC hard macro on SKY130 (sky130A), for the column readout of an image sensor. The input is sampled on the bottom plates of two binary cap_mim_m3_1 arrays, and a parallel-path StrongARM comparator decides one bit in each of eight clock cycles. Five extra input branches on the comparator's integration nodes speed up the decision and are shut off after it by a pulse clock, CLK1, from a current-starved inverter delay. A 5-bit capacitive trim array on the same nodes, set from pins, cancels the comparator's offset, and a Tcl procedure finds its setting on the test floor.

We give every figure with the run that made it and its source: the extracted layout of the comparator group (comparator, CLK1 generator, trim array and SR latch with the routes between them) with the sampler, DAC and clock generator as schematics ("extracted"), the real-number model with its parameters from those simulations ("model"), or the stock OpenROAD flow ("flow"). Unless a row says otherwise, figures come from ``signoff run signoff/mayarc.toml`` in ``.ci/run`` of commit 40cdf91 on a clean clone. The comparator rows are simulated on the converter's own floating top plates, precharged and released by the sampler and clock generator, with the trial level on the bottom plates and the core's loads on CLKC and DECISION.

Features
--------

- 8 bits at 12.5 MS/s from a 125 MHz clock, ten cycles a conversion
- ±1 V differential full scale around VDDA/2, bottom-plate sampling
- comparator decision at 2 mV within 1.46 ns at the worst corner, on the converter's floating top plates (extracted)
- offset trim by a 5-bit code over ±31.5 mV at the worst corner (extracted)
- residual offset after trim up to 2.328 mV at ss_hot, which misses the limit of 2 mV (extracted, open in signoff/pending)
- SNDR of 49.2 dB near Nyquist at the worst corner and sample (model)
- 204.3 µA from VDDA and the references at 12.5 MS/s and typical (transistors)

Block diagram
-------------

::

    VINP ──► sampler ──► cdac (TOPP) ─────┐                ┌──► trim_array ◄── TRIM[4:0]
    VINN ──► sampler ──► cdac (TOPN) ─────┼──► comparator ◄┤
                ▲ VCM        ▲ VREFP/VREFN │       ▲ CLKC  └──── clk1_gen (CLK1)
                │ phases     │ DACP, DACN  │       │
    CLK ─────► clock_gen ────┴─────────────┘───────┘
                ▲ TRACK, CMP_EN           comparator ──► sr_latch ──► DECISION
                │                                                        │
                └──────────── sar_logic (SystemVerilog) ◄────────────────┘
                                 └──► DATA[7:0], DATA_VALID

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - VDDA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - SAR logic supply, equal to VDDA
   * - VSS
     - ground
     - one ground for the whole macro, which also ties the substrate
   * - VREFP, VREFN
     - reference
     - VDDA/2 + 0.5 V and VDDA/2 - 0.5 V, each from at most 10 Ω
   * - VCM
     - reference
     - VDDA/2, from at most 10 Ω
   * - VINP, VINN
     - analog input
     - differential input, ±1 V full scale around VCM
   * - CLK
     - input
     - 125 MHz, 50 % duty cycle
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TRIM[4:0]
     - input
     - offset trim code, two's complement (TRIM4 the sign), static during conversion
   * - DATA[7:0]
     - output
     - output code, straight binary, 128 at zero input
   * - DATA_VALID
     - output
     - high for one clock cycle when DATA changes

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA, VDDD (V)
     - 1.62
     - 1.80
     - 1.98
   * - Junction temperature (°C)
     - -40
     - 27
     - 85
   * - CLK frequency (MHz)
     -
     - 125
     -
   * - CLK edges, 10 to 90 % (ps)
     -
     - 100
     -
   * - Input common mode
     -
     - VDDA/2
     -
   * - Input source resistance, each side (Ω)
     -
     - 100
     -

The corners that every row is judged at are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high), ss_hot (ss, 1.62 V, 85 °C, passives high) and ff_hot (ff, 1.98 V, 85 °C, passives low). Rows marked 1.62 V run at that supply at each of their corners.

Conversion timing
-----------------

A conversion takes ten cycles of CLK. The SAR logic holds TRACK high for two cycles, during which both arrays track the input on their bottom plates with their top plates at VCM. The top plates are released first and the bottom plates second, so the sample is taken as TRACK falls. In each of the eight following cycles the DAC settles while CLK is high, and the comparator decides while CLK is low. The SAR logic registers each decision at the next rising edge and sets the next trial code. The last decision is registered at the edge that starts the next conversion, where DATA changes and DATA_VALID rises for one cycle, so DATA follows the sample by eight cycles (64 ns).

A decision that is not finished at the rising edge that captures it leaves the SR latch, and so the bit, at the previous decision. In the model, whose delay table is extrapolated below 0.5 mV, this happens only for inputs far below a microvolt from a threshold, where either code is within one LSB of the input.

Every output of the placed SAR logic settles within 1.5 ns of the rising edge of CLK at its pin (flow, slow and fast corners with a 5 % derate), which leaves the DAC about 2.5 ns to settle in each cycle.

Electrical characteristics
--------------------------

Limits are the specification's. The margin is taken against the limit. Stretch rows gate nothing. The comparator's offset, the trim range and the residual offset are referred to the converter's differential input, the trial level on the bottom plates. At the comparator's own inputs, the top plates, the same thresholds are smaller by the plates' attenuation.

.. list-table::
   :header-rows: 1
   :widths: 36 10 8 8 8 8 10 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Margin
     - Source
   * - Comparator delay at 2 mV, CLKC to DECISION, worse sign, trim codes -16, -1, 0, +15 (ns)
     - at most 1.5
     - 0.889
     - 1.459
     - 1.389
     - 0.706
     - 2.7 %
     - extracted
   * - Same delay, stretch (ns)
     - at most 1.0
     - 0.889
     - 1.459
     - 1.389
     - 0.706
     - missed at ss
     - extracted
   * - Offset sigma at trim code 0, 1.62 V, 30 samples (mV)
     - at most 7
     - 3.21
     - 3.18
     - 3.40
     - 3.49
     - 50 %
     - extracted
   * - Trim range, smaller of the offsets at codes +15 and -16 (mV)
     - at least 30
     - 52.43
     - 31.49
     - 44.54
     - 55.63
     - 5.0 %
     - extracted
   * - Residual offset after the trim procedure, 1.62 V, largest of 20 samples (mV)
     - at most 2
     - 2.078
     - 1.641
     - 2.328
     - 1.734
     - missed (signoff/pending)
     - extracted
   * - Residual offset with half the noise estimate, 1.62 V, largest of 5 samples (mV, own row)
     - at most 2
     - 1.359
     -
     -
     - 2.297
     - missed (signoff/pending)
     - extracted
   * - Threshold shift with the previous decision on floating top plates (mV, own row)
     - at most 0.5
     - 0.031
     - 0.094
     - 0.125
     - 0.063
     - 75 %
     - extracted
   * - First decision after the idle reset against the steady threshold, codes -16, 0, +15 (mV, own row)
     - at most 0.3
     - 0.211
     - 0.008
     - 0.086
     - 0.211
     - 30 %
     - extracted
   * - Trim session's thresholds at codes -1, 0, +1 against half its 25 ps step (mV, own row)
     - at most 0.05
     - 0.031
     -
     -
     -
     - 37 %
     - extracted
   * - Peak kickback on the top plates, one decision at 2 mV, stretch (mV)
     - below 3.9
     - 38.4
     - 22.8
     - 25.0
     - 62.5
     - missed
     - extracted
   * - Eight DC inputs from -0.95 to +0.95 V after trim, largest code error (LSB)
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 0
     - extracted
   * - Supply and reference current at 12.5 MS/s, SAR logic excluded (µA)
     - at most 280
     - 204.3
     -
     -
     -
     - 27 %
     - extracted
   * - SNDR at -0.5 dBFS, 6.21 MHz, 1024 points, lowest of 5 samples (dB)
     - at least 46
     - 49.28
     - 49.23
     - 49.30
     - 49.30
     - 3.2 dB
     - model
   * - Model against transistors, eight DC inputs, largest code difference (LSB)
     - at most 1
     - 0
     - 1
     - 1
     - 1
     - 0
     - model and extracted

Every curve below comes from the same run. Both residual offset rows fail and stand in signoff/pending. The residual after the trim procedure reaches 2.328 mV at ss_hot and 2.078 mV at tt, and 2.297 mV at ff_hot with half the noise estimate. The trim step at 1.62 V spreads by 1.41 from ss_cold (2.06 mV) to ss_hot (2.90 mV) on the floating top plates, and an unresolved search can keep a code up to about 0.8 of a step from balance (design notes, Trim window on the floating plates; signoff/pending). The SAR logic's rows are in the section SAR logic.

The DC inputs that read one code off lie within 0.15 LSB of their transition, except +950 mV at ss_cold, which reads 250 at 0.40 LSB from that code's transition. There the comparator's kick on the top plates, recovering through the DAC drivers, reads inputs near the top one high (signoff/pending, converter_gain). The comparator's input noise that the trim benches and the model use is a .noise estimate on the extracted group, integrated over the comparator's integration time (0.16 mV rms at ss_cold to 0.26 mV rms at ff_hot, at 1.62 V), and not a transient noise simulation.

Curves
------

.. figure:: plot_delay.png

   Comparator decision delay, CLKC rising to DECISION, against the input beyond the threshold, worse of the two signs, on the extracted group at trim code 0 (model_sndr characterisation, sample 1 at each corner).

.. figure:: plot_offset.png

   Comparator offset at trim code 0 and 1.62 V, 30 mismatch samples at each corner, extracted (comparator_offset).

.. figure:: plot_trim.png

   Comparator threshold at trim codes -16, 0 and +15 on nominal devices at each corner, extracted (trim_range).

.. figure:: plot_spectrum.png

   Spectrum of 1024 conversions of a -0.5 dBFS sine in bin 509 (6.21 MHz) at tt, mismatch sample 1, model (model_sndr).

.. figure:: plot_current.png

   Average current of each supply and reference over seven conversions of the eight DC inputs at tt (adc_current, transistors with the extracted group). The split between the blocks on VDDA was not measured.

Model against transistors
-------------------------

The model (model/mayarc_model.sv) is a real-number SystemVerilog description of the sampler, the two arrays and the comparator around the unchanged SAR logic, for the chip's own simulations. Its parameters come from block simulations at the corner and mismatch sample that it stands for, made by bench/lib/model.tcl through the sign-off header and netlist:

- the comparator's threshold at trim codes 0 and +15, by bisection, which gives its offset and its trim step;
- its input noise, a .noise estimate integrated over the integration time, drawn afresh at every decision;
- its decision delay against the input beyond the threshold, from one transient of 21 decisions from 0.5 to 256 mV, extrapolated linearly in the logarithm of the input below 0.5 mV, and the delay from CLK to CLKC;
- the capacitance from each group's bottom plate to its top plate and the whole top-plate capacitance of each array, by AC analysis with the sample's MIM mismatch, which also give kT/C;
- the sampler's tracking lag, the capacitance-weighted mean over the groups at 21 input levels, by AC analysis.

The model leaves out the threshold's shift with the previous decision (history_shift holds it below 0.5 mV), the comparator's kick on the top plates and its recovery through the DAC drivers (design notes, Codes one high on the negative half at ff_hot), DAC settling, reference ripple, and the comparator's input capacitance on the top plates.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Model
     - Transistors
     - Run
   * - Trim code chosen by the production procedure
     - -1 at every corner
     - -1 at every corner
     - model_agreement (model), adc_dc (transistors, its own search)
   * - Eight DC inputs, largest code difference
     - 1 LSB (ss_cold, ss_hot, ff_hot), 0 (tt)
     -
     - model_agreement, every corner. The differences are +678.6 mV at ss_hot and ff_hot, 0.14 LSB from a transition, and +950 mV at ss_cold, 0.40 LSB from one, which the transistors read one high
   * - SNDR, 64 conversions of a -0.5 dBFS sine in bin 31 (6.05 MHz), tt
     - 49.15 dB
     - 48.82 dB
     - ``make sndr-transistor`` (``signoff sim signoff/mayarc.toml sndr_transistor --corner tt``), sources of commit 73006df, before the group was drawn, trim code -1 from the model's procedure
   * - Largest spur of the same record
     - -56.98 dBc
     - -56.29 dBc
     - same run

Offset trim
-----------

The comparator's offset is trimmed once per part on the test floor by trim/trim.tcl, a Tcl 8.6 package. The tester shorts VINP to VINN at VCM, and supplies a reader: a command that sets TRIM[4:0] to a code, runs a number of conversions, and returns the list of their DATA[7] bits.

.. code-block:: tcl

   package require trim
   set code [trim::search $reader]          ;# -count 64 -votes 5 -limit 256
   if {[trim::status] eq "unresolved"} { ... }

The procedure bisects the code range on majority votes of five decisions, then counts 64 decisions at the two codes on either side of the change of sign and keeps the code whose fraction of ones lies nearer one half. When both fractions lie equally far from one half, both codes are counted again, up to 256 decisions each. It returns the code, or raises an error with one of these error codes:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Error code
     - Cause
   * - TRIM RANGE LOW, TRIM RANGE HIGH
     - the offset lies beyond the trim range, at code -16 or +15
   * - TRIM READER
     - the reader raised an error
   * - TRIM READING
     - a reading is not a list of exactly the decisions asked for, each 0 or 1
   * - TRIM USAGE
     - an unknown option or a bad value

``trim::status`` returns ``unresolved`` when a comparator quieter than the trim step leaves both codes saturated after 256 decisions. The lower code is then kept, and its residual offset still lies within one step. The residual offset after the procedure at 1.62 V misses its limit of 2 mV. It reaches 2.328 mV at ss_hot (residual_offset, 20 samples at each corner, extracted), and 2.297 mV at ff_hot with half the estimated noise added during the search (5 samples at tt and ff_hot). Both rows stand in signoff/pending.

SAR logic
---------

The SAR logic (rtl/sar_logic.sv) runs through the kit's stock OpenROAD flow on sky130hd with bench/sar_flow.tcl and the settings in flow/config.mk. Both the flow and the timing see the constraints of flow/sar_logic.sdc: a clock of 8 ns, a 5 % derate (0.95 early, 1.05 late), every output settled within 1.5 ns of the rising edge at the clk pin into the load of a kit buffer and 5 fF of wire, and DECISION arriving 4.5 to 5.7 ns after the rising edge, from CLK falling at 4 ns, about 0.2 ns to CLKC and the comparator's delay limit of 1.5 ns at 2 mV, above the group's slowest decision of 1.459 ns (ss_cold). The flow repairs at the slow and the fast corner together, and the routed block is then timed one corner at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_100C_1v60
     - ff_n40C_1v95
     - Limit
   * - Setup slack (ns)
     - 0.073
     - 0.989
     - at least 0
   * - Hold slack (ns)
     - 0.871
     - 0.303
     - at least 0
   * - Detailed-route violations
     - 0
     -
     - 0

The block is 80 by 80 µm with 1,599 µm² of cells (210 instances with tap cells, 34 % of the core). The setup slack at the slow corner is thin. It was reached by leaving set flip-flops out of synthesis, leaving the ports unbuffered and building the clock tree from buf_12 (design notes, Output budget missed at the slow corner). The logic bench converts 2,048 inputs through the model (both ends of the range, a quarter LSB either side of every transition, and an even spread), checks each code against the model comparator's eight decisions and DATA_VALID against one cycle in ten, and found no failure. The reset test in Icarus holds RST_N low with every input unknown and found no output bit unknown at any edge of four conversions after the release.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Source
   * - comparator_group
     - 4,917.7 (bounding box of its four cells and their routes)
     - drawn (layout/comparator_group.tcl)
   * - comparator
     - 528.3
     - drawn (layout/comparator.tcl)
   * - trim_array
     - 791.4
     - drawn (layout/trim_array.tcl)
   * - clk1_gen
     - 535.1
     - drawn (layout/clk1_gen.tcl)
   * - sr_latch
     - 56.8
     - drawn (layout/sr_latch.tcl)
   * - sar_logic
     - 6,400 (80 × 80 µm block, 1,599 of cells)
     - flow (sar_flow)
   * - sampler, cdac, clock_gen
     -
     - not drawn

.. image:: layout_comparator_group.png
.. image:: layout_comparator.png
.. image:: layout_trim_array.png
.. image:: layout_clk1_gen.png
.. image:: layout_sr_latch.png

Not verified
------------

- The residual offset is trimmed and measured at the same corner at 1.62 V. A part trimmed at one supply or temperature and used at another (for example trimmed at 1.62 V and run at 1.98 V) was not simulated, and its offset can move by a good part of the trim step.
- Every noise figure is a .noise estimate on the extracted group. ngspice has no periodic noise analysis, and its devices are silent in transient.
- The sampler, the DAC with its drivers and the clock generator are schematics with estimated wire loads. Only the comparator group is drawn and extracted, capacitance only.
- In the transistor benches the SAR logic runs as RTL through d_cosim with every output 1.3 ns after the edge. The placed and routed netlist was not simulated, and its LVS was not run, because the flow's ``make lvs`` fails as installed.
- The kickback on the top plates misses its stretch row at every corner (22.8 to 62.5 mV), and its recovery through the DAC drivers leaves 2 of 20 inputs a quarter LSB from a transition one code off at ff_hot and at ss_cold (hand runs, design notes, Codes one high on the negative half at ff_hot) and reads +950 mV, 0.40 LSB from a transition, one code high at ss_cold in adc_dc (signoff/pending, converter_gain).
- The decision delay meets its stretch row of 1.0 ns only at tt and ff_hot.
- The comparator cell's own delay row, CLKC to the instant when OUTP - OUTN reaches vdd/2 at 2 mV, fails at ss_hot with 1.166 ns against 1.1 ns (signoff/pending). The group's delay to DECISION meets the specification's 1.5 ns at every corner.
- The residual offset after trim fails 2 mV at ss_hot and tt, and with half the noise estimate at ff_hot (signoff/pending). The comparator benches read DECISION of the group on the converter's front end. The production procedure through the transistor converter, reading DATA[7], runs only outside CI (``make trim-converter``), and this datasheet gives no figure from it.
- Decisions that miss the capturing edge are modelled from the delay table extrapolated below 0.5 mV. No transistor bench drives the comparator into that region.
- The supply current is given by supply at tt only. Its split between the blocks on VDDA was not measured.
- The crossings of the ranges (ss at -40 °C with passives low, ff at 85 °C and 1.62 V, and the like) ran once outside CI with each block's shortest bench, before the comparator group was drawn whole (design notes, Crossings), and not with the whole converter or the model. They have not been run on the current group.
