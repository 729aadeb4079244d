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

The figures below come from `signoff run signoff/mayarc.toml` in the CI run of commit 5e97607. Every block was simulated as its schematic with estimated wire loads, since no layout is drawn yet. Rows that are not measured stand in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Comparator delay at 2 mV, CLKC to DECISION, both signs, trim codes -16, -1, 0, +15 | at most 1.5 ns | 1.087 ns | ss_hot | met (schematic) |
| Same delay, stretch | at most 1.0 ns | 1.087 ns | ss_hot | missed (schematic) |
| Offset sigma at trim code 0, 1.62 V, 30 samples | at most 7 mV | 2.91 mV | ss_cold | met (schematic) |
| Trim range, smaller of the offsets at +15 and -16 | at least 30 mV | 33.6 mV | ss_cold | met (schematic) |
| Residual offset after the trim procedure, 1.62 V, 20 samples | at most 2 mV | 1.672 mV | ss_hot | met (schematic) |
| Peak kickback on the top plates, stretch | below 3.9 mV | 52.8 mV | ff_hot | missed (schematic, rerun below) |
| Eight DC inputs after trim, typical | within 1 LSB | 1 LSB | tt | met (schematic) |
| Eight DC inputs after trim, every corner | within 1 LSB | 1 LSB | every corner | met (schematic) |
| Current of VDDA, VREFP, VREFN and VCM at 12.5 MS/s | at most 280 µA | 177.2 µA | tt | met (schematic) |
| Residual offset with half the estimated noise, 5 samples (own row) | at most 2 mV | 1.859 mV | ff_hot | met (schematic) |
| SNDR near Nyquist, model agreement, SAR logic bench and reset test, flow slack and routing | | | | not built |

The kickback row was run again with `signoff sim signoff/mayarc.toml kickback` after its input was set to give exactly 2 mV at the top plates, and gave the same 52.8 mV at ff_hot. The comparator's input noise used by the trim benches is a .noise estimate (0.18 mV at ss_cold to 0.32 mV at ff_hot), not a transient noise simulation.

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

A whole `make check` took 34 minutes on 8 cores in the run above, most of it in the 80 trim searches (173 CPU-minutes) and the 10 searches with half the noise (32 CPU-minutes). The four converter runs of adc_dc took 7 minutes each.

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
