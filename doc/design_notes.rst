Design notes
============

Failures met while building the converter, each with its cause and the fix that is now in the design or its benches. Each figure names the bench that gave it, or a hand run of that bench's deck with more nodes saved, and says whether the comparator, trim array and CLK1 generator were simulated as schematics with estimated wire loads or from their extracted layouts (capacitance only, with the routes between them from netlist/comparator_wires.spice). The other cells are schematics in every run.

Tools and benches
-----------------

vlnggen and SystemVerilog sources
   vlnggen names its library after the first ``.v`` file it is given, so with ``.sv`` sources alone it wrote a hidden file called ``.so``. It also exits 0 when Verilator fails. The make rule links the wrapper as ``build/cosim/sar_cosim.v`` and checks that the library exists, printing the log when it does not.

Model card paths
   An unquoted ``simulation=`` path in the d_cosim model card was lowered to lower case and then read as an expression, which is fatal. The path is quoted in ``bench/sar_logic_io.sp``, which keeps its case.

Reset at time zero
   Verilator sees no reset edge at time zero, so every logic output reads 0 until the first rising clock edge with RST_N low. The converter benches hold RST_N low across the edge at 4 ns.

One logic instance a deck
   A second d_cosim instance of the same library crashed ngspice 45, so every deck holds one.

Reloading a piped ngspice
   ``reset``, ``alterparam`` and ``mc_source`` end an ngspice that is driven through a pipe from Tcl. The trim sessions change the trim code, the input and the noise by ``alter`` on sources instead, which also keeps the sample's mismatch.

Measures evaluated twice
   A deck with ``.meas`` lines and a ``.control`` block that calls ``run`` evaluated every measure twice, and the second pass reported the ``param`` measures as failed. Decks with measures run their analysis from a plain ``.tran`` line.

Coincident steps in a transient
   A trrandom noise step and a clock or input edge at the same instant stalled the time step ("timestep too small", blamed on an unrelated source). The noise steps 1 ns into each reset and the input 2 ns into it, away from the clock edges and from each other.

Comparator
----------

Outputs collapsed while CLK1 was high
   With footers of 1 µm and a latch PMOS of 2 µm, the five branches on the winning output pulled it to 0.2 V and DECISION waited for CLK1 to end. The footers are now nfet_01v8 0.84/0.42, which limits the branch current, and the latch PMOS is 12/0.15.

CLK1 lasted 4 ns
   About 3.7 µA of starving current charged some 40 fF. The starving device is now four times the bias device, and CLK1 lasts 0.68 ns at ff_hot to 1.11 ns at ss_cold (comparator_delay), which still covers the slowest 2 mV decision.

Trim not monotonic at the major carry
   One minimum inverter drove all 16 units of group 4, and its output bounced, so code 0 measured below code -1. Each group's drivers now scale with its size.

Trim step spread of 2.3 to 2.8 across corners
   The input current followed VCM - Vt. A minimum tail, low-threshold latch NMOS, limiting footers and 4/0.35 input devices bring the spread to 1.64 (2.09 mV at ss_cold to 3.44 mV at ff_hot, from the offsets of trim_range).

Regeneration stalled at ss_cold
   With standard-threshold latch NMOS, Vtn + |Vtp| is about VDDA at -40 °C and 1.62 V. The latch NMOS are nfet_01v8_lvt.

A wrong 2 mV decision at ss_cold
   Reset PMOS of 0.5 µm left the outputs about 10 mV low at the next evaluation. They are now 2 µm.

Offset sigma of 5.6 mV
   With 2/0.3 input devices the five branches carried almost all of the input weight. The inputs are now 4/0.35 and the footers larger, for 3.2 mV at ss_cold over 20 samples of comparator_offset, and 2.9 mV over the 30 samples of the CI run.

Threshold hysteresis of 0.8 mV
   The first SR latch was a cross-coupled NAND2 pair on OUTN and OUTP. A NAND input's capacitance depends on the state of its other input, so the comparator's threshold after a 1 sat 0.75 to 0.84 mV below the threshold after a 0 (tt, codes -16 to +15, in a hand run of the trim session). Inverters now take OUTN and OUTP first and set a NOR latch, so both outputs see the same load whatever the stored decision, and the two thresholds agree within the 0.03 mV resolution of the bisection. The extra stage costs about 50 ps (comparator_delay: 1.087 ns at ss_hot, 1.011 ns at ss_cold).

First decision after the operating point
   The first decision after a DC operating point can sit up to 3.7 mV from the steady threshold at the ends of the trim range. Every bench reads decisions that follow another one: the offset bisections decide 8 mV below the level first, and the trim reader drops its first decision.

Trim procedure against a quiet comparator
   The .noise estimate of the comparator's input noise is about 0.24 mV at tt and 1.62 V (trim_search), against a step of 2.9 mV. With nominal devices the balance lies midway between codes -1 and 0, so both counts saturate (all ones against all zeros) by design, and with mismatch 32 of the 80 trim searches of the CI run did the same. Stopping with an error there failed every nominal part and half of the others. The procedure now keeps the lower code and reports the search unresolved. Both residuals then lie beyond the band that the noise resolves, so the worst residual is one step less that band, and the step, not the procedure, sets how close an unresolved part can be.

Kickback (open)
   The top plates swing by 19.6 mV (ss_cold) to 52.8 mV (ff_hot) during one decision at 2 mV (kickback), against the stretch row's 3.9 mV. They return to within 0.1 mV of their level by the next reset at tt and ff_hot, since the charge on the floating plates is kept, but 1.4 mV and 4.1 mV remain at ss_cold and ss_hot, whose cause was not looked into. Six input devices a side of 4/0.35 couple the latch's swing into the top plate, and nothing isolates them yet.

Sampler, DAC and clocks
-----------------------

Sampling sequence too slow at ss_cold
   In hand runs of the whole sampling path, delay pairs of 0.5 µm made the sequence about 2.4 ns long at ss_cold and left the MSB trial 14 to 25 mV short when CLKC rose. Most of the pairs were removed, the final chains cut to one or two stages, and one pair kept on BOT_ON, which feeds only the turn-on inputs, to hold every gap at 140 ps or more at ff_hot.

MSB trial short at ss_cold
   The MSB trial was still 1.4 to 3.4 mV short at ss_cold. The MSB driver is now 44 µm PMOS and 6 µm NMOS, and the B3 NMOS pair was widened from 0.42 to 0.55 µm to bring its R·C from 0.30 ns to well inside 0.35 ns.

Top plates pulled down by their own switch
   With a 420 µm NMOS top-plate switch, its channel charge and gate overlap pulled both top plates from 0.81 V to 0.64 V as it opened at ss_cold. At that common mode the comparator decided 14 to 32 mV wrongly, and adc_dc missed by 10 LSB at ss_cold in the first whole sign-off run. The switch is now 80 µm, which leaves the common mode at 0.77 V and every code of the ss_cold case right in a rerun of its first conversion. Its R·C on the whole array rises from 30 to 150 ps at ss_cold, but it is shared by every group at one fixed level, so it delays the sample linearly and does not distort it.

Sampler tracking at ss_cold (open)
   The worst tracking lag is 255 ps at 0.86 V input at ss_cold and 151 ps at ss_hot (``make sampler-rc``, schematic), of which the shared top-plate switch is 150 and 89 ps. Before the top switch was cut, the same run gave 135 and 80 ps. The plan asks for 100 ps. The bottom-plate gates alone leave about 105 ps at ss_cold, because the low-threshold PMOS's own channel capacitance adds to its R·C near threshold, and even a 600 µm PMOS leaves about 70 ps on a fixed load. The plan's fallback, a bootstrapped NMOS, needs its own review and is not built. The lag spreads by about 70 ps over the input range.
