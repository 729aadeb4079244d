Design notes
============

Failures met while building the converter, each with its cause and the fix that is now in the design or its benches. Each figure names the bench that gave it, or a hand run of that bench's deck with more nodes saved. Figures come from the schematics with estimated wire loads unless they are marked extracted. Since the comparator, CLK1 generator, trim array and SR latch became one drawn group, extracted means the group's extracted layout (capacitance only, routes between the four cells included); earlier notes that say extracted used the three cells of that time with estimated routes. The sampler, DAC and clock generator are schematics in every run.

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

Noise analysis under KLU
   ngspice refuses .noise when KLU is the solver ("Noise simulation is not (yet) supported with 'option KLU'"), and with KLU selected for the converter's configuration every trim search stopped at its noise estimate. bench/comparator_noise.sp selects Sparse 1.3 again for its own run.

Result lines cut by the kit's warnings
   At ss_cold, ss_hot and ff_hot the kit's model warnings on stderr cut result lines of the DAC and sampler characterisation in two, which read as figures like "2." or as missing values. A batch run had its stdout and stderr sent through one redirection, where ngspice's buffered output and the unbuffered warnings interleave. ``deck::run`` now lets ngspice write its log itself (``-o``), and every batch run of the command benches goes through it.

Runs on nominal devices have no seed
   model_agreement runs on nominal devices, where SIGNOFF_SEED is empty, and the model's trim reader stopped on an empty seed. The model's noise then draws from seed 1.

Stand-in cells in AC analysis
   ngspice's own voltage-controlled switch did not keep its operating-point state in AC analysis, so the stand-in DAC of tests/test_blocks.py read about 3e-27 F a group. The stand-ins use resistors set by the gate voltage and a behavioural source for the driver.

Reset costs more than the decisions
   ``reset`` sets the kit's models up again, about 1.5 s of CPU a call, while one decision of the comparator group costs about 0.25 s. The decks that bisected with ``alterparam`` and ``reset`` (comparator_offset, trim_range, comparator_delay, kickback_history) spent most of their time there. They now change sources with ``alter`` and run each bisection in one continuous transient with ``stop when``, ``alter`` of the PWL's future points and ``resume``, so each step is one decision following the last: comparator_delay went from about 150 to 24 CPU-seconds a corner and comparator_offset from 20 to 6 a sample (tt, schematic).

Long alter lines
   ngspice dropped an ``alter @vvd[pwl]`` line of 35 kB with no error, while lines of 4 kB worked. The sessions write only the points from the instant where the transient stopped.

Gear on the floating top plates
   Gear with a 200 ps step limit matched 5 ps trapezoidal steps on driven inputs, but on the floating top plates it needed about 20 Newton iterations a time point and scattered the thresholds by up to 0.04 mV, and at a 100 ps limit it made wrong decisions. In the converter it raised history_shift at ss_cold to 0.656 mV against 0.094 mV on 20 ps trapezoidal steps. Some nodes of the group have no DC path once the plates float. The comparator and converter benches run trapezoidal steps with ``rshunt=1e12``, which moves a top plate by about 0.1 µV over a conversion. The trim session, comparator_delay and trim_range use at most 25 ps: on the extracted group a 50 ps limit moved the thresholds at trim codes -1 and +1 by 0.094 and 0.219 mV against 25 ps, and 25 ps moves them by at most 0.031 mV against 12.5 ps (time_step, tt). comparator_offset keeps 50 ps, whose error is far below the offset's sigma, and the converter benches keep 20 ps.

Converter operating point
   The logic holds TRACK low until its first clock edge, so the top plates float in the converter's operating point. With the drawn group, gmin and source stepping both failed at tt and ngspice fell back to a transient operating point, which adc_dc and model_agreement rightly refused. bench/converter.sp sets ``rshunt=1e12``, and the operating point is found directly.

A measure named like a node
   A ``meas`` result named data7 replaced the vector of node data7 in the converter's session, and every later measure of v(data7) failed as out of interval. Measure results carry names of their own (msb_level).

Decisions still resolving at the capturing edge
   A bisection step that lands on the threshold can leave DECISION between levels at the read time, and the session stopped on the mid level at ss_cold. The reader now samples DECISION at half the supply, as the SAR logic's input bridge does.

Times written by ``$&``
   ngspice writes a vector into a command with six significant digits, which would shift PWL times beyond 1 µs. Every time in the comparator decks is a whole multiple of 0.1 ns below 100 µs, which six digits hold exactly.

.noise with the group
   clk1_gen holds CLK1 low at DC, so the branches of the group were off in the noise estimate's operating point. A source holds the group's CLK1 net high in bench/comparator_noise.sp.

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
   With standard-threshold latch NMOS, Vtn + \|Vtp\| is about VDDA at -40 °C and 1.62 V. The latch NMOS are nfet_01v8_lvt.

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

Trim window
   The trim step at 1.62 V must be large enough for the range and small enough for the residual offset. A search that ends unresolved keeps a code up to one step s, less the band b that the noise resolves, from balance. A sweep of trim/trim.tcl against the test comparator in tests/cases, 200 offsets spread over one step, left no residual beyond 2 mV at s = 2.5 mV with the full .noise estimate of 0.24 mV, 2 at 2.6 mV and 16 at 2.9 mV. With half that noise, as in residual_offset_half_noise, it left none at 2.3 mV and 3 at 2.4 mV. On the other side, with the offset at code 0 written as half a step plus a systematic part d, the range at code -16 is 15.5 s - d. The extracted core gives d = 0.51 mV at ss_cold and 1.62 V, so the range of 30 mV needs s of at least 1.97 mV there. The window is therefore about 1.97 mV at ss_cold to 2.3 mV at ff_hot, while the step's spread from ss_cold to ff_hot is 1.19 (1.157 on the schematic), which fills it. The extracted steps at 1.62 V are 2.001 mV at ss_cold, 2.288 mV at tt and 2.381 mV at ff_hot, with ranges of 30.46, 34.76 and 36.13 mV (trim_range at vdd = 1.62, printed as step_mv and offset_0_mv). The ff_hot step lies 0.08 mV past the half-noise sweep's clean point, so residual_offset_half_noise is held by its samples, not by this arithmetic. Narrowing the spread needs an input current that follows the corner less, which the present comparator does not allow without a new drawing.

Comparator benched on stiff inputs
   The comparator benches drove 0.75 pF through 100 Ω from vdd/2. In the converter the top plates float once the sampler's top switch opens: hand runs of bench/kickback.sp held them 48, 42, 34 and 54 mV below VCM just before the MSB decision at tt, ss_cold, ss_hot and ff_hot (80 µm top switch), and the kick of each decision pulls them a further 25 to 65 mV. The benches now precharge and release the plates through the converter's own sampler and clock generator (bench/comparator_front.sp), and with that front end the 2 mV decision took 1.85 ns at ss_cold (hand run, extracted cells of the time). The top switch's NMOS, whose channel charge set most of the drop, is now 20 µm instead of 80 µm, and the plates sit 13 to 17 mV below VCM at ss_cold and ss_hot (hand runs of the front end).

Branches inverting a small decision
   With a CLK1 pulse of 1.5 ns at ss_cold the comparator decided 0 for +1.5 to +3 mV and 1 for -1 to 0 mV (hand runs deciding alternating levels, schematic). While CLK1 is high the branches on the output that is falling faster leave saturation and carry less current than those on the other output, which then overtakes it, so the branches must stop once the outputs have integrated. A pulse of about 1.0 ns at ss_cold gave a monotonic decision at every corner, and a shorter one starved the integration (2.5 ns at 0.92 ns with the old footers). The bias resistor is now 165 kΩ instead of 300 kΩ, and the CLK1 driver's PMOS 6 µm instead of 3 µm, because a slow CLK1 edge into the wider footers started the branches late (0.1 ns of delay at ss_cold). CLK1 lasts 0.67 ns at ff_hot and 1.16 ns at ss_cold (clk1_gen_block, extracted), inside the cell's own row of 0.6 to 1.6 ns.

Delay on the converter's top plates
   On the floating plates and with the core's loads the 2 mV decision took 1.52 ns at ss_cold on the extracted group before the CLK1 driver was widened (comparator_delay), over the 1.5 ns limit. The winning output still dips to 0.55 V while CLK1 is high, below the SR latch's input threshold, and DECISION rises only once the winner recovers, while its falling edge follows the dip itself. Hand runs with the schematic comparator and estimated wiring tried each size in turn: footers of 0.84, 1.2, 1.4 and 1.68 µm, tails of 0.42 to 1.68 µm, latch PMOS of 8 to 20 µm and a low-threshold latch PMOS, SR latch inputs from 1/0.5 to 4/2 µm and with low-threshold NMOS, a second tail switched on as CLK1 ends, and bias resistors of 130 to 300 kΩ. Every change that sped the decision by more than 0.1 ns widened the trim step's spread (next note). The design keeps footers of 1.2 µm, SR latch inputs of 3/1.5 µm and the CLK1 changes above, which give 1.459 ns at ss_cold and 1.389 ns at ss_hot (comparator_delay in the CI run of commit 40cdf91, extracted).

Trim window on the floating plates
   The window of the earlier note needs the trim step at 1.62 V to spread by no more than about 1.25 from ss_cold to the largest corner: the range of 30 mV needs about 2.0 mV at ss_cold, and an unresolved search leaves up to about 0.8 of a step, so the residual of 2 mV needs at most about 2.5 mV elsewhere. On the floating plates the spread is 1.41 (trim_range in the CI run of commit 40cdf91: 2.061 mV at ss_cold and 2.897 mV at ss_hot, extracted), and the faster the comparator, the wider it grows (1.27 with the old 0.84 µm footers and 1.47 with a 0.84 µm tail, hand runs). The step follows I/gm of the input devices, which rises with temperature, and every trim unit that a MOS gate can make (nfet, low-threshold nfet, pfet) gains capacitance with temperature too. Low-threshold units narrowed the spread from 1.31 to 1.28, and the extracted group's wiring on OUTP and OUTN (24.7 fF each) no longer has the 15 fF of trim wiring of the old array. The range is kept, and the residual offset stays open in signoff/pending.

Cell delay timed through the common-mode fall
   comparator_block timed CLKC to the losing output through vdd/2, which both outputs cross within 10 ps while they have not yet split. It now times CLKC to the instant when OUTP - OUTN reaches vdd/2, and that figure is 1.166 ns at ss_hot against the cell's own limit of 1.1 ns (open in signoff/pending).

Kickback left on the top plates
   kickback once printed (schematic) 1.4 mV at ss_cold and 4.1 mV at ss_hot still on TOPP - TOPN at the next reset after one decision at 2 mV. A hand run of its deck at ss_hot that saved the top plates and the comparator's inner nodes across the reset showed that the baseline, read at 23.9 ns, fell while the MSB trial was still settling: TOPP - TOPN was 6.12 mV there and 2.04 mV once settled, and the charge left on the plates across the reset was about 4 µV. The settled figure was a measure of DAC settling, and it was removed. kickback_history now decides twice on the floating plates of the whole core, first at code 224 or 128, well clear of the input, and then at code 160 near the threshold by bisection, and prints the threshold's shift between the two histories. On the extracted core it is 0.094 mV at tt, ss_cold and ff_hot and 0.188 mV at ss_hot (history_shift in the CI run of commit 4ed564f), against the project's own limit of 0.5 mV. Before the DAC drivers below were widened, ss_hot gave 0.281 mV, most of it from the different DAC settling of the two histories.

MSB trial at ss_hot (open)
   The same hand run (schematic) shows the MSB trial still 4 mV from its final level when the first decision starts at ss_hot, about half an LSB at the top plates. It is a fixed error on the MSB decision alone, so it moves only the transition at mid-scale. The eight DC inputs lie at least 0.11 LSB from a transition and do not show it, and no bench measures it yet.

Kickback (open)
   The top plates swing by 22.8 mV (ss_cold) to 62.5 mV (ff_hot) during one decision at 2 mV (kickback in the CI run of commit 40cdf91, extracted group), against the stretch row's 3.9 mV. Six input devices a side of 4/0.35 couple the latch's swing into the top plate, and nothing isolates them yet.

Layout
------

Each drawn cell is placed and wired by its own Magic script (layout/NAME.tcl), and ``signoff run signoff/NAME.toml`` runs DRC, LVS and capacitance extraction on it. layout/comparator_group.tcl places the drawn comparator, trim array, CLK1 generator and SR latch and wires them with straight routes, reading each child's pins from its labels, and the group is the drawn leaf of the converter. Figures in this section are extracted unless marked schematic.

Stale layout under a new one
   Magic's ``load`` of a cell name whose .mag file already exists in the folder opens that file, and the script then drew the new layout over the old one. After a change of the trim array's rows this shorted OUTP to OUTN, which LVS reported as a merged net. The make rule deletes the .mag and .gds before it runs a script.

Trim rows facing unequal neighbours
   The trim array first held its rows as OUTP, OUTN, OUTN, OUTP between two dummy rows. The outer OUTP rows faced the dummies and OUTP carried 1.1 fF more wiring than OUTN, which showed as a systematic offset of about 2 mV in trim_range on the extracted netlist. The rows now alternate OUTP, OUTN, OUTP, OUTN, so each net has one dummy row and three rows of the other net beside its own, and the two nodes carry 38.06 and 38.98 fF at code 0 (trim_array_block), half a unit apart as in the schematic.

Trim range lost to wiring
   Extraction adds about 15 fF of wiring to each of OUTP and OUTN, most of it the control-track stubs beside the gate rows, and with units of L 0.24 µm the step at 1.62 V fell to 1.61 mV at ss_cold, for a range of 24.4 mV against the specification's 30 mV (trim_range at vdd = 1.62, extracted). The units are now W 0.42 µm and L 0.30 µm, which brings the step to 1.51 fF of C(OUTP) - C(OUTN) (trim_array_block) and the range at ss_cold and 1.62 V to 30.46 mV. L 0.35 µm gave 1.79 fF, which puts the ff_hot step outside the window below.

CLK1 wider after extraction
   The extracted CLK1 generator gives pulses of 0.88 to 1.46 ns (clk1_gen_block, ss_cold worst), against 0.68 to 1.11 ns on the schematic, because its starved node carries the cell's wiring. The pulse still ends after the slowest 2 mV decision at every corner and stays inside the 1.6 ns of the cell's own row.

Block delay bench at trim code 0
   The comparator's own delay bench first applied a fixed +2 mV and -2 mV at trim code 0. After extraction and the longer trim unit, code 0 leaves the threshold 2.20 mV off at tt and 1.8 V, half a step plus 0.8 mV by design, so the +2 mV decision went the wrong way at tt, ss_hot and ff_hot and the bench stopped with no value. The bench now finds the threshold after each history by bisection, as comparator_delay does, and decides 2 mV either side of it (0.491 to 0.859 ns, ``signoff run signoff/comparator.toml``, extracted).

Winning output below the latch threshold at ss_hot
   On the extracted core the comparator's delay at 2 mV is 1.480 ns at ss_hot (comparator_delay in the CI run of commit 4ed564f), against 1.087 ns on the schematic. A hand run of its deck at code +15 with the SR latch's inner nodes saved shows both outputs through vdd/2 at 0.84 and 0.86 ns after CLKC. The winning output dips to 0.72 V before the latch PMOS pull it back, so both input inverters of the SR latch switch, and DECISION waits until the winner is back above the inverter's threshold at 1.35 ns. Three changes were tried in hand runs at ss_hot and code +15, each against 1.481 ns. Input inverters of the SR latch skewed to a 0.5 µm PMOS and a 1.0 µm NMOS gave 1.641 ns, because the loser's edge then rises more slowly. A bias resistor of 0.75 times the length in the CLK1 generator, for a pulse about 0.19 ns shorter, gave 1.472 ns. No wire load on CLK1 gave 1.462 ns. The row is met with 1.3 % margin, and the target of 1.2 ns is not reached. A stronger latch PMOS in the comparator, which needs a new drawing, is the next change to try. The group drawn with its routes and the core's 10 fF on DECISION later gave 1.555 ns at ss_cold (comparator_group_block, extracted), which the notes above take up.

SR latch supplies shorted
   The first SR latch layout tied the source of every PMOS column to VDDA, the upper series PMOS of the NOR gates included, which LVS reported as Q, QB and VDDA merged. Each column now names its rail strips and the series PMOS get none.

SR latch wells
   The kit's PMOS without a gate contact draws its n-well 0.31 µm below its diffusion, which broke diffusion-to-well spacing and left well notches. The row gap and the drawn well now follow the device's own well.

Small metal3 at the group's via stacks
   A metal2-to-metal4 stack left about 0.14 µm² of metal3, under the minimum area, and a metal3 run over the CLK1 generator stopped 15 nm short of its via pad after the comparator grew. Each stack has a 0.5 µm square pad, and the run is drawn at the pad's height.

Group netlist empty
   xschem exited with status 10 and no netlist for the group, because the kit's xschemrc knows only the kit's symbols. The Makefile's xschem rule adds xschem/ to the symbol path.

Trim array extracted as 216 transistors
   Each driver was drawn as 2^b minimum devices and each dummy unit as a transistor with every terminal on VSS, so the extracted array held 216 transistors, and ngspice spent about two thirds of a comparator simulation in it. Each driver is now one device of the whole width, the dummies are poly lines over field oxide, and the array extracts to 82 transistors. OUTP and OUTN leave the array 4.8 µm apart at its centre instead of 23.8 µm apart at its corners, and carry 4.05 and 4.06 fF of wiring instead of about 15 fF.

Trim units' local interconnect
   Source and drain ties exactly as wide as their contacts broke the enclosure of licon on two adjacent edges (li.5), 620 times in Magic. The ties are 0.33 µm wide and reach 0.08 µm past the outer contacts.

Trim array channel
   Control levels at 0.6 µm pitch broke metal3 spacing between via2 pads, and one track ran 0.415 µm from its own driver's output, which KLayout's spacing check does not treat as one net. The pitch is 0.7 µm and such a pair is joined on metal2.

Main pair as a quad
   The main input pair is now two halves a side, crossed in a common-centroid quad at the centre of the input array, with the branches half a pitch further out so that the whole array stays common-centroid. The comparator grew from 495.0 to 528.3 µm². A feeder that stuck 0.085 µm out from the strip it landed on left a metal1 fin under the minimum width, so feeders stay inside their strip. Output buses moved up beside the INN bus raised OUTP - OUTN by 0.37 fF and the systematic offset by 0.3 to 0.4 mV, so they stay at their old height. The layout's own offset, half the difference between the layout and its mirror image with INP/INN and OUTP/OUTN swapped, fell from +0.56 to +0.08 mV at tt, from +0.34 to -0.14 mV at ss_cold and from +0.73 to +0.17 mV at ff_hot.

Wider footers against the tap line
   Footers of 1.2 µm came within 0.265 µm of the p-tap line above them (diff/tap.3). The tap line moved up 0.15 µm.

Model and SAR logic
-------------------

Output budget missed at the slow corner
   The first run of the stock flow left -0.53 ns of setup slack at ss_100C_1v60 on the output paths, against the 1.5 ns that the outputs may take after the rising edge. About 0.66 ns was clock-tree latency, 1.17 ns the clock-to-output delay of set flip-flops (dfstp_1), and 0.2 ns the port buffers. The platform matches cell footprints in repair, so repair could not swap the flip-flops. flow/config.mk now leaves out set flip-flops (dfstp, dfsbp and dfbb, since Yosys took dfsbp once dfstp alone was left out), so Yosys builds those registers from reset flip-flops and an inverter, 0.3 ns faster. It also leaves the ports unbuffered (0.15 ns) and builds the clock tree from buf_12 (0.1 ns faster than clkbuf_16), which gives +0.073 ns at the slow corner (sar_flow). The clock's driver outside the macro is given as a 100 ps input transition rather than a driving cell, because that driver's delay is not the macro's. An inverter tree gave +0.184 ns but is right only for an even number of levels, and was not used.

Constraints on missing ports
   A constraint on a port that the design lacks is only a warning in OpenSTA (STA-0366), and openroad still exits 0. The timing reader of bench/lib/logic.tcl fails on any warning or error line in the report.

Crossings
---------

``make crossings`` ran each block's shortest bench once, outside CI, before the comparator group was drawn and its benches moved onto the floating top plates (it has not been rerun since), at the crossings of the specification's ranges that the four corners leave out: ss at -40 °C (ss_cold), ff at 85 °C and 1.62 V (ff_hot_1v62), ss at -40 °C and 1.62 V with resistors and capacitors low (ss_cold_passives_low), and ff at 85 °C and 1.98 V with resistors and capacitors high (ff_hot_passives_high). The comparator, trim array and CLK1 generator were extracted, and the kickback runs already had the DAC drivers of the section below. Every binding row held, so no case was added to the project's corners.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold
     - ff_hot_1v62
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - comparator_delay, delay at 2 mV (ns, at most 1.5)
     - 1.460
     - 1.022
     - 1.467
     - 0.764
   * - comparator_delay, winning output in the last 100 ps of CLK1 (V)
     - 1.49
     - 1.25
     - 0.96
     - 1.85
   * - trim_range, range (mV, at least 30)
     - 30.46
     - 36.13
     - 30.51
     - 50.27
   * - trim_range, step at code 0 (mV)
     - 2.001
     - 2.381
     - 2.005
     - 3.312
   * - sampler_rc, worst tracking time constant (ps)
     - 255.2
     - 52.6
     - 175.7
     - 43.5
   * - kickback, peak on the top plates (mV, stretch 3.9)
     - 18.5
     - 36.1
     - 12.0
     - 35.5

The closest cases are the delay at ss_cold with passives low, 2.2 % inside its limit, where the shorter CLK1 of a low bias resistor leaves the winning output only 0.15 V above vdd/2 as CLK1 ends, and the range at ss_cold, 1.5 % inside. The sampler's lag at ss_cold is the open item of the sampler below.

Sampler, DAC and clocks
-----------------------

Sampling sequence too slow at ss_cold
   In hand runs of the whole sampling path, delay pairs of 0.5 µm made the sequence about 2.4 ns long at ss_cold and left the MSB trial 14 to 25 mV short when CLKC rose. Most of the pairs were removed, the final chains cut to one or two stages, and one pair kept on BOT_ON, which feeds only the turn-on inputs, to hold every gap at 140 ps or more at ff_hot.

MSB trial short at ss_cold
   The MSB trial was still 1.4 to 3.4 mV short at ss_cold. The MSB driver is now 44 µm PMOS and 6 µm NMOS, and the B3 NMOS pair was widened from 0.42 to 0.55 µm to bring its R·C from 0.30 ns to well inside 0.35 ns.

Top plates pulled down by their own switch
   With a 420 µm NMOS top-plate switch, its channel charge and gate overlap pulled both top plates from 0.81 V to 0.64 V as it opened at ss_cold. At that common mode the comparator decided 14 to 32 mV wrongly, and adc_dc missed by 10 LSB at ss_cold in the first whole sign-off run. The switch is now 80 µm, which leaves the common mode at 0.77 V and every code of the ss_cold case right in a rerun of its first conversion. Its R·C on the whole array rises from 30 to 150 ps at ss_cold, but it is shared by every group at one fixed level, so it delays the sample linearly and does not distort it.

Codes one high on the negative half at ff_hot (open)
   At ff_hot adc_dc read 7 for -0.95 V (ideal 6) and 179 for +0.407 V (ideal 180), and inputs a quarter LSB from a transition read high on the negative half and low at the top, a gain below 1 of about 0.4 % with an offset. Hand runs of the whole converter with the extracted core, the top plates and the trial code saved, at trim code -1, located it. Just before each decision the plates held the right difference within 0.14 LSB, yet the comparator decided against 1.6 to 2.4 mV of the right sign: within 250 ps of CLKC the difference moved from +2.38 to -1.79 mV while the common mode fell by 52 mV. The comparator kicks both plates down as it fires, and each plate recovers through the drivers that hold its bottom plates. At code c the p array has c units on PMOS legs from VREFP and the rest on NMOS legs from VREFN, and the n array the reverse, so a difference between the legs turns the common-mode kick into a differential step proportional to 2c/256 - 1, during the decision. The B7 legs measured 164 Ω (PMOS) and 336 Ω (NMOS) at ff_hot, 382 and 339 Ω at ss_cold. Bisections of the threshold at codes 8, 128 and 248 at ff_hot gave -0.156, +0.388 and +0.820 LSB from the DAC level, unchanged with ideal references (-0.164 and +0.828 at the ends), while unity buffers between the plates and the comparator, which keep the kick off the plates, left +0.452 and +0.252. Sampled charge, settled DAC levels, the dummy and the references were ruled out by a static deck that samples, holds a code with the comparator idle and reads the settled plates: its error at ±0.93 V is ±0.16 LSB at tt and ±0.08 LSB at ff_hot, a gain slightly above 1 whose cause was not examined.

   The NMOS pairs of B3 to B7 are now 4/3 as wide (B7 at 243 Ω at ff_hot and 254 Ω at ss_cold). Twenty inputs a quarter LSB either side of transitions at codes 4, 8, 37, 64, 100, 156, 192, 219, 248 and 252, converted at trim code -1 by copies of the converter deck that ``signoff sim signoff/mayarc.toml adc_dc`` writes, with its input source replaced by the twenty levels and run by ``ngspice -b``, read 0, 9 and 0 codes wrong at tt, ff_hot and ss_cold before the change, and 0, 2 and 2 after it. At ff_hot -939.45 and -712.89 mV still read one high, and at ss_cold +935.55 and +966.80 mV read one high, since the wider NMOS leg is now the stronger one there. NMOS pairs 1.5 times as wide left none wrong at ff_hot but three at tt, so no single driver size clears every corner while the kick stays on the plates. The kick can only be cut inside the comparator, which needs a new drawing, and the item stays in signoff/pending.

Sampler tracking at ss_cold
   The worst tracking lag is 255 ps at 0.86 V input at ss_cold and 151 ps at ss_hot (``make sampler-rc``, schematic), of which the shared top-plate switch is 150 and 89 ps. Before the top switch was cut, the same run gave 135 and 80 ps. The plan asks for 100 ps. The bottom-plate gates alone leave about 105 ps at ss_cold, because the low-threshold PMOS's own channel capacitance adds to its R·C near threshold, and even a 600 µm PMOS leaves about 70 ps on a fixed load. The plan's fallback, a bootstrapped NMOS, needs its own review and is not built. The lag spreads by about 70 ps over the input range. The 100 ps budget stood for the sampler's share of the SNDR. The model's characterisation measures the capacitance-weighted lag at 21 input levels at each corner and sample (153.4 to 243.8 ps at ss_cold, sample 1, in ``signoff run signoff/mayarc.toml --release`` on commit dfbc115) and tracks a sine through it, and model_sndr gave 49.20 dB at worst, at ss_cold (CI run of commit dfbc115), against the 46 dB of the specification and 49.4 dB for an ideal converter at -0.5 dBFS. The bootstrapped gate is therefore not built. The lag is taken from small-signal phase at each level, so the model's tracking error is an estimate and not a large-signal transient of the sampler.
