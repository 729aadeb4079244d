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

The figures below come from `signoff run signoff/mayarc.toml` in the CI run of commit dfbc115. The comparator, trim array and CLK1 generator were simulated from their extracted layouts (capacitance only, with the routes between them from netlist/comparator_wires.spice), and the sampler, DAC, clock generator and SR latch from their schematics. The transistor rows gave the same figures as the CI runs of commits 4ed564f and c3f7769. The schematic column repeats the CI run of commit 5e97607, before the three cells were drawn, when their schematics carried estimated wire loads. Margins are taken against the limit. The datasheet (doc/datasheet.rst) gives every row at each corner.

| Row | Limit | Worst | Where | Margin | Source | Schematic, worst | Status |
|---|---|---|---|---|---|---|---|
| Comparator delay at 2 mV, CLKC to DECISION, both signs, trim codes -16, -1, 0, +15 | at most 1.5 ns | 1.480 ns | ss_hot | 1.3 % | extracted | 1.087 ns (ss_hot) | met |
| Same delay, stretch | at most 1.0 ns | 1.480 ns | ss_hot | | extracted | 1.087 ns (ss_hot) | missed |
| Offset sigma at trim code 0, 1.62 V, 30 samples | at most 7 mV | 3.89 mV | ff_hot | 44 % | extracted | 2.91 mV (ss_cold) | met |
| Trim range, smaller of the offsets at +15 and -16 | at least 30 mV | 30.46 mV | ss_cold | 1.5 % | extracted | 33.6 mV (ss_cold) | met |
| Residual offset after the trim procedure, 1.62 V, 20 samples | at most 2 mV | 1.922 mV | tt, ff_hot | 3.9 % | extracted | 1.672 mV (ss_hot) | met |
| Peak kickback on the top plates, stretch | below 3.9 mV | 54.2 mV | ff_hot | | extracted | 52.8 mV (ff_hot) | missed |
| Eight DC inputs after trim, typical | within 1 LSB | 1 LSB | tt | 0 | extracted | 1 LSB (tt) | met |
| Eight DC inputs after trim, every corner | within 1 LSB | 1 LSB | tt, ss_cold, ff_hot | 0 | extracted | 1 LSB | met |
| Current of VDDA, VREFP, VREFN and VCM at 12.5 MS/s | at most 280 µA | 196.5 µA | tt | 30 % | extracted | 177.2 µA (tt) | met |
| SNDR at -0.5 dBFS near Nyquist, 5 samples | at least 46 dB | 49.20 dB | ss_cold, sample 2 | 3.2 dB | model | | met |
| Model against transistors, eight DC inputs | within 1 LSB | 1 LSB | tt | 0 | model and extracted | | met |
| SAR logic bench, failed checks of 2048 conversions | 0 | 0 | | | model and RTL | | met |
| SAR logic reset test, unknown outputs | 0 | 0 | | | RTL in Icarus | | met |
| Setup slack, ss_100C_1v60 and ff_n40C_1v95, 5 % derate | at least 0 | 0.073 ns | slow | | flow | | met |
| Hold slack, same corners | at least 0 | 0.303 ns | fast | | flow | | met |
| Detailed-route violations of the SAR logic | 0 | 0 | | | flow | | met |
| Residual offset with half the estimated noise, 5 samples (own row) | at most 2 mV | 1.828 mV | tt, ff_hot | 8.6 % | extracted | 1.859 mV (ff_hot) | met |
| Threshold shift with the previous decision on floating top plates (own row) | at most 0.5 mV | 0.188 mV | ss_hot | 62 % | extracted | | met |

Each DC input that reads one code off lies within 0.15 LSB of its transition, inside the residual offset of the trim. The comparator's input noise used by the trim benches and the model is a .noise estimate on the extracted comparator at 1.62 V (0.16 mV at ss_cold to 0.26 mV at ff_hot), not a transient noise simulation. The delay, the range and the residual offset meet their limits by less than the 20 % that the design aims at, for the reasons in the design notes (Trim window, and Winning output below the latch threshold at ss_hot). `signoff run --release` gave SIGNOFF PASS on each configuration: on signoff/mayarc.toml at commit dfbc115, with the same figures as its CI run, and on the three drawn cells' configurations at commit 73006df. On 64 conversions of a sine near Nyquist at tt, the transistor converter with the extracted core gave 48.82 dB and the model 49.15 dB on the same input and seed (`make sndr-transistor`, sources of commit 73006df).

Each drawn cell has its own configuration, whose row judges the cell alone on its extracted netlist, in the same CI run:

| Cell | Area | Wiring | Own row | Limit | Worst |
|---|---|---|---|---|---|
| comparator | 495.0 µm² | 98.1 fF | CLKC to the losing output at 2 mV from the threshold, with its loads | at most 1.1 ns | 0.859 ns (ss_hot) |
| trim_array | 900.5 µm² | 202.0 fF | largest distance of one code step from the mean step | at most 0.25 steps | 0.0001 steps |
| clk1_gen | 535.1 µm² | 37.8 fF | CLK1 pulse width with the ten footers as load | 0.6 to 1.6 ns | 0.88 to 1.46 ns |

![comparator](doc/layout_comparator.png) ![trim array](doc/layout_trim_array.png) ![CLK1 generator](doc/layout_clk1_gen.png)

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

A whole `make check` took 47 minutes (2802 s) on 8 cores in the CI run of commit 2f3e28c, against the 30 minutes that the specification aims at, so the item stands in signoff/pending. The four configurations ran side by side, and the converter's configuration took 39 minutes for its rows and 7 for its three faults, while the three drawn cells' configurations took about a minute each beside it. Its benches took 304 minutes summed over the wall time of their single-thread runs, read from the time stamps of each run's command line and log: trim_search 161 (80 searches), comparator_offset 40 (120 samples), trim_search_half_noise 28 (10 searches), model_sndr 19 (20 characterisations and model runs), adc_dc 16 (4 runs), model_agreement 14 (4 runs), comparator_delay 11, kickback_history 6.2, trim_range 4.3, adc_current 2.5, sar_flow 1.1, kickback 0.6 and sar_logic 0.1. The CI run of commit dfbc115 took 55 minutes while other simulations shared the machine, and the same benches took 280 minutes in the CI run of commit c3f7769, before the model and the flow, when make check took 39 minutes with the configurations run one after another. Starting the residual offset's bisection at ±8 mV, on the same grid, saved about 9 of the trim searches' minutes and gave the same residual at every sample.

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
