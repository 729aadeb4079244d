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

The figures below come from `signoff run signoff/mayarc.toml` in the CI runs of commits 4ed564f and c3f7769, which gave the same figures. The comparator, trim array and CLK1 generator were simulated from their extracted layouts (capacitance only, with the routes between them from netlist/comparator_wires.spice), and the sampler, DAC, clock generator and SR latch from their schematics. The schematic column repeats the CI run of commit 5e97607, before the three cells were drawn, when their schematics carried estimated wire loads. Margins are taken against the limit. Rows that are not measured stand in signoff/pending.

| Row | Limit | Extracted, worst | Where | Margin | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| Comparator delay at 2 mV, CLKC to DECISION, both signs, trim codes -16, -1, 0, +15 | at most 1.5 ns | 1.480 ns | ss_hot | 1.3 % | 1.087 ns (ss_hot) | met |
| Same delay, stretch | at most 1.0 ns | 1.480 ns | ss_hot | | 1.087 ns (ss_hot) | missed |
| Offset sigma at trim code 0, 1.62 V, 30 samples | at most 7 mV | 3.89 mV | ff_hot | 44 % | 2.91 mV (ss_cold) | met |
| Trim range, smaller of the offsets at +15 and -16 | at least 30 mV | 30.46 mV | ss_cold | 1.5 % | 33.6 mV (ss_cold) | met |
| Residual offset after the trim procedure, 1.62 V, 20 samples | at most 2 mV | 1.922 mV | tt, ff_hot | 3.9 % | 1.672 mV (ss_hot) | met |
| Peak kickback on the top plates, stretch | below 3.9 mV | 54.2 mV | ff_hot | | 52.8 mV (ff_hot) | missed |
| Eight DC inputs after trim, typical | within 1 LSB | 1 LSB | tt | 0 | 1 LSB (tt) | met |
| Eight DC inputs after trim, every corner | within 1 LSB | 1 LSB | tt, ss_cold, ff_hot | 0 | 1 LSB | met |
| Current of VDDA, VREFP, VREFN and VCM at 12.5 MS/s | at most 280 µA | 196.5 µA | tt | 30 % | 177.2 µA (tt) | met |
| Residual offset with half the estimated noise, 5 samples (own row) | at most 2 mV | 1.828 mV | tt, ff_hot | 8.6 % | 1.859 mV (ff_hot) | met |
| Threshold shift with the previous decision on floating top plates (own row) | at most 0.5 mV | 0.188 mV | ss_hot | 62 % | | met |
| SNDR near Nyquist, model agreement, SAR logic bench and reset test, flow slack and routing | | | | | | not built |

Each DC input that reads one code off lies within 0.15 LSB of its transition, inside the residual offset of the trim. The comparator's input noise used by the trim benches is a .noise estimate on the extracted comparator at 1.62 V (0.16 mV at ss_cold to 0.26 mV at ff_hot), not a transient noise simulation. The delay, the range and the residual offset meet their limits by less than the 20 % that the design aims at, for the reasons in the design notes (Trim window, and Winning output below the latch threshold at ss_hot).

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

The project needs these tools on the PATH: `signoff` (the sign-off command, read `signoff help`), ngspice 45 with d_cosim, Verilator, xschem, Magic, Tcl 8.6, Python 3 with pytest, GNU make, and the sky130A PDK under $PDK_ROOT. `make plots` also needs a Python with the klayout module, taken from $PYTHON_EXE when it is set.

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, builds the logic library, and converts the eight DC inputs on the whole converter at typical, printing each code |
| `make check` | builds everything from source, runs the pytest tests, then `signoff run` on every configuration in signoff/ (the CI test command) |
| `make layout` | runs the Magic scripts of the comparator, trim array and CLK1 generator into build/layout |
| `make plots` | writes the layout pictures in doc/ from the GDS |
| `make sampler-rc CORNER=ss_cold` | the sampler's worst tracking time constant over the input range, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI (design notes, Crossings) |

A whole `make check` took 39 minutes on 8 cores in the CI run of commit c3f7769 (43 minutes for 4ed564f), against the 30 minutes that the specification aims at, so the item stands in signoff/pending. The benches of the converter took 280 CPU-minutes in that run, summed over the wall time of their single-thread runs: trim_search 170 (80 searches), comparator_offset 36 (120 samples), trim_search_half_noise 31 (10 searches), adc_dc 19 (4 runs), comparator_delay 9.1, kickback_history 6.9, trim_range 4.0, adc_current 2.8 and kickback 0.8. The three drawn cells' configurations took about a minute each.

`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| layout/ | Magic scripts that draw the comparator, trim array and CLK1 generator |
| netlist/ | mayarc_core.spice, the hand-written core above the leaf cells, and the estimated routes between the drawn cells |
| rtl/ | the SAR logic |
| bench/ | ngspice testbenches, their Tcl drivers and the d_cosim wrapper |
| trim/ | the production trim procedure |
| scripts/ | cdac.tcl, which types out the capacitor array |
| signoff/ | the locked limits, the configurations of the converter and of each drawn cell, and the pending list |
| doc/ | design review, design notes, layout pictures |
| tests/ | pytest tests of the measurements and the trim procedure, and the planted faults |
