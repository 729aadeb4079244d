Mayarc datasheet
================

Mayarc is an 8-bit, 12.5 MS/s differential successive-approximation ADC hard macro on SKY130 (sky130A), for the column readout of an image sensor. The input is sampled on the bottom plates of two binary cap_mim_m3_1 arrays, and a parallel-path StrongARM comparator decides one bit in each of eight clock cycles. Five extra input branches on the comparator's integration nodes speed up the decision and are shut off after it by a pulse clock, CLK1, from a current-starved inverter delay. A 5-bit capacitive trim array on the same nodes, set from pins, cancels the comparator's offset, and a Tcl procedure finds its setting on the test floor.

We give every figure with the run that made it and its source: the extracted layout of the comparator, trim array and CLK1 generator with the other cells as schematics ("extracted"), the real-number model with its parameters from those simulations ("model"), or the stock OpenROAD flow ("flow"). Unless a row says otherwise, figures come from ``signoff run signoff/mayarc.toml`` in the CI run of commit @@COMMIT@@.

Features
--------

- 8 bits at 12.5 MS/s from a 125 MHz clock, ten cycles a conversion
- ±1 V differential full scale around VDDA/2, bottom-plate sampling
- comparator decision at 2 mV within @@DELAY_WORST@@ ns at the worst corner (extracted)
- offset trimmed to within 2 mV by a 5-bit code, @@RANGE_WORST@@ mV of range at the worst corner
- SNDR of @@SNDR_WORST@@ dB near Nyquist at the worst corner and sample (model)
- @@CURRENT@@ µA from VDDA and the references at 12.5 MS/s and typical (transistors)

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

The corners that every row is judged at are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C), ss_hot (ss, 1.62 V, 85 °C) and ff_hot (ff, 1.98 V, 85 °C). Rows marked 1.62 V run at that supply at each of their corners.

Conversion timing
-----------------

A conversion takes ten cycles of CLK. The SAR logic holds TRACK high for two cycles, during which both arrays track the input on their bottom plates with their top plates at VCM. The top plates are released first and the bottom plates second, so the sample is taken as TRACK falls. In each of the eight following cycles the DAC settles while CLK is high, and the comparator decides while CLK is low. The SAR logic registers each decision at the next rising edge and sets the next trial code. The last decision is registered at the edge that starts the next conversion, where DATA changes and DATA_VALID rises for one cycle, so DATA follows the sample by eight cycles (64 ns).

A decision that is not finished at the rising edge that captures it leaves the SR latch, and so the bit, at the previous decision. This happens only for inputs within a few microvolts of a threshold, where either code is within one LSB of the input.

Every output of the placed SAR logic settles within 1.5 ns of the rising edge of CLK at its pin (flow, slow and fast corners with a 5 % derate), which leaves the DAC about 2.5 ns to settle in each cycle.

Electrical characteristics
--------------------------

Limits are the specification's. The margin is taken against the limit. Stretch rows gate nothing.

@@TABLE@@

Each DC input that reads one code off lies within 0.15 LSB of its transition. The comparator's input noise that the trim benches and the model use is a .noise estimate on the extracted comparator, integrated over the comparator's integration time (@@NOISE_RANGE@@ at 1.62 V), and not a transient noise simulation.

Curves
------

.. figure:: plot_delay.png

   Comparator decision delay, CLKC rising to DECISION, against the input beyond the threshold, worse of the two signs, on the extracted comparator at trim code 0 (model_sndr characterisation, sample 1 at each corner).

.. figure:: plot_offset.png

   Comparator offset at trim code 0 and 1.62 V, 30 mismatch samples at each corner, extracted (comparator_offset).

.. figure:: plot_trim.png

   Comparator threshold at trim codes -16, 0 and +15 on nominal devices at each corner, extracted (trim_range).

.. figure:: plot_spectrum.png

   Spectrum of 1024 conversions of a -0.5 dBFS sine in bin 509 (6.21 MHz) at tt, mismatch sample 1, model (model_sndr).

.. figure:: plot_current.png

   Average current of each supply and reference over seven conversions of the eight DC inputs at tt (adc_current, transistors with the extracted comparator). The split between the blocks on VDDA was not measured.

Model against transistors
-------------------------

@@MODEL_VS_TRANSISTORS@@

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

``trim::status`` returns ``unresolved`` when a comparator quieter than the trim step leaves both codes saturated after 256 decisions. The lower code is then kept, and its residual offset still lies within one step. The residual offset after the procedure at 1.62 V is @@RESIDUAL@@ (residual_offset, 20 samples at each corner, extracted).

SAR logic
---------

The SAR logic (rtl/sar_logic.sv) runs through the kit's stock OpenROAD flow on sky130hd with bench/sar_flow.tcl and the settings in flow/config.mk. @@FLOW@@

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Source
   * - comparator
     - 495.0
     - drawn (layout/comparator.tcl)
   * - trim_array
     - 900.5
     - drawn (layout/trim_array.tcl)
   * - clk1_gen
     - 535.1
     - drawn (layout/clk1_gen.tcl)
   * - sar_logic
     - @@LOGIC_AREA@@
     - flow
   * - sampler, cdac, clock_gen, sr_latch
     -
     - not drawn

.. image:: layout_comparator.png
.. image:: layout_trim_array.png
.. image:: layout_clk1_gen.png

Not verified
------------

@@NOT_VERIFIED@@
