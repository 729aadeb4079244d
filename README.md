# Mayarc

Mayarc is an 8-bit, 12.5 MS/s differential SAR ADC hard macro on SKY130 (sky130A), for the column readout of an image sensor. Its comparator is a parallel-path StrongARM latch: five extra input branches, sized like the main pair, sit on the integration nodes and are shut off after the decision by a pulse clock, CLK1, from a current-starved inverter delay. The input is sampled on the bottom plates of two binary cap_mim_m3_1 arrays, each driven by three-state inverters between VREFP and VREFN. A 5-bit capacitive trim array on the integration nodes, set from pins, cancels the comparator's offset. The SAR logic is synthesisable SystemVerilog, and in the transistor benches it runs in ngspice through d_cosim and Verilator.

The converter runs from 1.62 to 1.98 V over -40 to 85 °C. A 125 MHz clock gives ten cycles a conversion, two to track and eight to decide. The references sit at VDDA/2 ± 0.5 V, for a full scale of ±1 V differential.

## Block diagram

```
 VINP ──► sampler ──► cdac (TOPP) ─────┐                ┌──► trim_array ◄── TRIM[4:0]
 VINN ──► sampler ──► cdac (TOPN) ─────┼──► comparator ◄┤
             ▲ VCM        ▲ VREFP/VREFN │       ▲ CLKC  └──── clk1_gen (CLK1)
             │ phases     │ DACP, DACN  │       │
 CLK ─────► clock_gen ────┴─────────────┘───────┘
             ▲ TRACK, CMP_EN           comparator ──► sr_latch ──► DECISION
             │                                                        │
             └──────────── sar_logic (SystemVerilog) ◄────────────────┘
                              └──► DATA[7:0], DATA_VALID
```

## Results

The figures below come from `signoff run signoff/mayarc.toml` in `.ci/run` of commit 40cdf91 on a clean clone. The comparator, its CLK1 generator, trim array and SR latch form one drawn group, simulated from its extracted layout with the routes between the four cells (capacitance only), and the sampler, DAC and clock generator from their schematics. The comparator rows are benched on the converter's own floating top plates: the sampler and clock generator precharge and release them, the trial level is applied on their bottom plates, and the core's loads sit on CLKC and DECISION. The comparator's offset, the trim range and the residual offset are referred to the converter's differential input, the trial level on the bottom plates. At the comparator's own inputs, the top plates, the same thresholds are smaller by the plates' attenuation. Margins are taken against the limit. The datasheet (doc/datasheet.rst) gives every row at each corner.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| Comparator delay at 2 mV, CLKC to DECISION, both signs, trim codes -16, -1, 0, +15 | at most 1.5 ns | 1.459 ns | ss_cold | 2.7 % | met |
| Same delay, stretch | at most 1.0 ns | 1.459 ns | ss_cold | | missed |
| Offset sigma at trim code 0, 1.62 V, 30 samples | at most 7 mV | 3.49 mV | ff_hot | 50 % | met |
| Trim range, smaller of the offsets at +15 and -16 | at least 30 mV | 31.49 mV | ss_cold | 5.0 % | met |
| Residual offset after the trim procedure, 1.62 V, 20 samples | at most 2 mV | 2.328 mV | ss_hot, sample 15 | | missed (signoff/pending) |
| Peak kickback on the top plates, stretch | below 3.9 mV | 62.5 mV | ff_hot | | missed |
| Eight DC inputs after trim, typical | within 1 LSB | 1 LSB | tt | 0 | met |
| Eight DC inputs after trim, every corner | within 1 LSB | 1 LSB | every corner | 0 | met |
| Current of VDDA, VREFP, VREFN and VCM at 12.5 MS/s | at most 280 µA | 204.3 µA | tt | 27 % | met |
| SNDR at -0.5 dBFS near Nyquist, 5 samples (model) | at least 46 dB | 49.23 dB | ss_cold, sample 4 | 3.2 dB | met |
| Model against transistors, eight DC inputs | within 1 LSB | 1 LSB | ss_cold, ss_hot, ff_hot | 0 | met |
| SAR logic bench, failed checks of 2048 conversions | 0 | 0 | | | met |
| SAR logic reset test, unknown outputs | 0 | 0 | | | met |
| Setup slack, ss_100C_1v60 and ff_n40C_1v95, 5 % derate (flow) | at least 0 | 0.073 ns | slow | | met |
| Hold slack, same corners (flow) | at least 0 | 0.303 ns | fast | | met |
| Detailed-route violations of the SAR logic (flow) | 0 | 0 | | | met |
| Residual offset with half the estimated noise, 5 samples (own row) | at most 2 mV | 2.297 mV | ff_hot, sample 1 | | missed (signoff/pending) |
| Threshold shift with the previous decision on floating top plates (own row) | at most 0.5 mV | 0.125 mV | ss_hot | 75 % | met |
| First decision after the idle reset against the steady threshold, codes -16, 0, +15 (own row) | at most 0.3 mV | 0.211 mV | tt, ff_hot | 30 % | met |
| Trim session's thresholds at codes -1, 0, +1 on half its 25 ps step (own row) | at most 0.05 mV | 0.031 mV | tt | 37 % | met |

Both residual offset rows fail and stand in signoff/pending. After the trim procedure the residual reaches 2.328 mV at ss_hot (2 of 20 samples above 2 mV) and 2.078 mV at tt (1 of 20), and 2.297 mV at ff_hot with half the estimated noise. The trim step at 1.62 V spreads by 1.41 from ss_cold (2.06 mV) to ss_hot (2.90 mV), while the range at ss_cold and a residual of 2 mV leave room for about 1.25. An unresolved search, whose two codes both saturate, keeps a code up to about 0.8 of a step from balance. A faster comparator widens the spread, and the range at ss_cold cannot give up step for it (design notes, Delay on the converter's top plates, Trim window on the floating plates). The DC inputs that read one code off lie within 0.15 LSB of their transition, except +950 mV at ss_cold, which reads 250 at 0.40 LSB from that code's transition. There the comparator's kick on the top plates, recovering through the DAC drivers, reads inputs near the top one high (signoff/pending, converter_gain). The comparator's input noise used by the trim benches and the model is a .noise estimate on the extracted group at 1.62 V (0.16 mV at ss_cold to 0.26 mV at ff_hot), not a transient noise simulation. On 64 conversions of a sine near Nyquist at tt, the transistor converter gave 48.82 dB and the model 49.15 dB on the same input and seed (`make sndr-transistor`, sources of commit 73006df, before the comparator group was drawn whole). It has not been run on the current group.

Each drawn cell and the group have a configuration of their own, whose row judges the cell alone on its extracted netlist, in the same run:

| Cell | Area | Wiring | Own row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| comparator_group | 4917.7 µm² | 297.4 fF | CLKC to DECISION at 2 mV, code 0, with the core's loads | at most 1.5 ns | 0.863 | 1.271 | 1.316 | 0.633 |
| comparator | 528.3 µm² | 105.7 fF | CLKC to OUTP - OUTN reaching vdd/2 at 2 mV, with CLK1, the trim array, the SR latch's inputs and estimated routes as loads | at most 1.1 ns | 0.749 | 1.052 | 1.166 (missed, signoff/pending) | 0.621 |
| trim_array | 791.4 µm² | 123.8 fF | largest distance of one code step from the mean step | at most 0.25 steps | 0.00008 | 0.00011 | 0.00006 | 0.00006 |
| clk1_gen | 535.1 µm² | 39.9 fF | CLK1 pulse width with the ten footers as load | 0.6 to 1.6 ns | 0.836 | 1.163 | 1.096 | 0.672 |

The SR latch is drawn (56.8 µm², the bounding box of its layout) and has no configuration of its own. It is checked inside the group, whose DRC, LVS and extraction hold it.

In that run the configurations of the group, the trim array and the CLK1 generator gave SIGNOFF PASS, with DRC, LVS, extraction and the group's planted layout fault caught. signoff/mayarc.toml and signoff/comparator.toml gave SIGNOFF OPEN, with only the items of signoff/pending failing and every planted fault caught. `signoff run --release` was not run, since it allows no open item.

![comparator group](doc/layout_comparator_group.png)

## Ports

The core (netlist/mayarc_core.spice) has these ports, all levels referred to VSS.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V |
| VSS | ground | one ground for the whole macro |
| VREFP, VREFN | input | VDDA/2 + 0.5 V and VDDA/2 - 0.5 V |
| VCM | input | VDDA/2 |
| VINP, VINN | input | ±1 V differential full scale around VCM |
| CLK | input | 125 MHz, 50 % duty cycle |
| TRACK, CMP_EN | input | from the SAR logic |
| DACP[7:0], DACN[7:0] | input | trial code and its complement, from the SAR logic |
| TRIM[4:0] | input | two's-complement offset trim, static |
| DECISION | output | 1 when VINP - VINN is above the trial level |

The SAR logic (rtl/sar_logic.sv) has clk, rst_n (asynchronous, active low) and decision as inputs, and track, cmp_en, dac_p[7:0], dac_n[7:0], data[7:0] and data_valid as outputs, all from flip-flops. The logic drives the n array with its own complement outputs, so both arrays switch at the same edge. Every output of the placed logic must settle within 1.5 ns of the rising clock edge, and the transistor benches delay the d_cosim outputs by 1.3 ns ahead of their kit buffers to model it.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, read `signoff help`), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, xschem, Magic, Tcl 8.6, Python 3 with pytest and matplotlib, GNU make, and the sky130A PDK under $PDK_ROOT. `make plots` also needs a Python with the klayout module for the layout pictures, taken from $PYTHON_EXE when it is set.

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, builds the logic library, and converts the eight DC inputs on the whole converter at typical, printing each code |
| `make check` | builds everything from source, runs the pytest tests, then `signoff run` on every configuration in signoff/, side by side (the CI test command) |
| `make layout` | runs the Magic scripts of the comparator, trim array, CLK1 generator and SR latch, and then the group's, which places and wires them, into build/layout |
| `make model` | builds the real-number model and its testbench with Verilator into build/model |
| `make plots` | writes the layout pictures and the datasheet's curves in doc/, the curves from the results of a whole `signoff run signoff/mayarc.toml` in build/signoff (needs matplotlib) |
| `make sampler-rc CORNER=ss_cold` | the sampler's worst tracking time constant over the input range, outside CI |
| `make trim-converter` | the production trim through the transistor converter at typical, reading DATA[7] with shorted inputs, and the converter's offset at the code it chose, outside CI (about an hour of CPU) |
| `make sndr-transistor` | 64 conversions of a sine near Nyquist on the transistor converter at typical, beside the model on the same input and seed, outside CI (about 30 CPU-minutes) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI (design notes, Crossings) |

The whole `.ci/run` of commit 40cdf91 on a clean clone with an empty HOME took 637 CPU-minutes (37,994 s user and 214 s system, as `time` prints them) and 88 minutes of wall time on 8 cores, against the 200 CPU-minutes that a 2-core machine can finish in two hours, so the item stands in signoff/pending (ci_time). Its benches ran 617 minutes summed over the wall time of their single-thread runs side by side, read from the time stamps of each run's command line and last file: trim_search 407 (80 searches), trim_search_half_noise 66 (10), adc_dc 44 (4, each with its own search), model_agreement 22, first_decision 17, comparator_offset 17 (120 samples), model_sndr 17, kickback_history 10, comparator_delay 5.5, adc_current 2.8, trim_range 2.6, time_step 2.3, sar_flow 1.6, kickback 0.8 and sar_logic 0.3. Every decision runs on the converter's floating front end with 25 ps steps (time_step), and an unresolved search counts 256 decisions at each of its two codes (design notes, Reset costs more than the decisions).

`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| layout/ | Magic scripts that draw the comparator, trim array, CLK1 generator and SR latch, and the script that places and wires them as one group |
| netlist/ | mayarc_core.spice, the hand-written core above the leaf cells and the drawn comparator group |
| rtl/ | the SAR logic |
| model/ | the real-number SystemVerilog model of the converter around the SAR logic |
| flow/ | the OpenROAD flow settings and constraints of the SAR logic |
| bench/ | ngspice testbenches, their Tcl drivers, the d_cosim wrapper, and the model's and the logic's testbenches |
| trim/ | the production trim procedure |
| scripts/ | cdac.tcl, which types out the capacitor array, and the plot scripts |
| signoff/ | the locked limits, the configurations of the converter and of each drawn cell, and the pending list |
| doc/ | datasheet, design review, design notes, plots |
| tests/ | pytest tests of the measurements and the trim procedure, and the planted faults |
