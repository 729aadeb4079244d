Design review
=============

The plan was reviewed against the specification before any design work, by reading and arithmetic, with each finding backed by a failing case. A second reading of the plan added R1 and R2. The review of the first build, by reading its netlists and decks and by runs of its benches, added A1 to A6, and a second reading of the revised plan added B1 to B4. Every fix below is part of the design, and no requirement was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ss, -40 °C and 1.62 V a sampling gate of a short nfet_01v8 and a standard pfet_01v8 barely conducts between 0.8 and 1.0 V, so mid-scale inputs and a near-Nyquist sine track badly. The VCM switch sits in the same band.
     - High
     - Both sampler devices and the VCM switch are low-threshold (nfet_01v8_lvt with pfet_01v8_lvt), bulks at the rails, sized at the worst input level for R·C of at most 100 ps.
     - ``sampler_rc`` bench at ss_cold and ss_hot (make sampler-rc, outside CI), then dc_codes at every corner. The plain gates miss 100 ps at ss_cold (design notes), and the SNDR row is not built yet.
   * - F2
     - Transient decisions are noiseless, so a search on signs alone can leave a whole trim step, and about 29 % of samples would exceed 2 mV.
     - High
     - After bisection the trim procedure counts 64 decisions at each of the two codes around the sign change and keeps the code whose fraction of ones is nearest one half. The benches add the .noise-estimated input noise as a seeded trrandom source and measure the residual without it.
     - pytest cases at 0.2 and 0.8 of a step past a code, both signs; residual_offset over 20 samples at every corner.
   * - F3
     - Trim units switched onto one node only saturate the range (23.6 mV at ss_cold) and add up to 69 % load at code -1, which slows the comparator.
     - High
     - Each binary group switches between OUTP and OUTN by the offset-binary code, so both nodes carry the same load at every code and the steps are linear.
     - trim_range at every corner; comparator_delay at codes -16, -1, 0 and +15.
   * - F4
     - An unsampled dummy unit gives a gain of 255/256 and a 3.7 mV imbalance of the MSB trial with shorted inputs.
     - Medium
     - The dummy samples the input and is then held at VREFN on the p side and VREFP on the n side.
     - adc_dc prints each code and its distance to the nearest transition. The model agreement row is not built yet.
   * - F5
     - While CLK1 is high the five branches on the winning output still conduct and can pull it below the NAND2 threshold, or cost about 50 µA through a stronger latch PMOS.
     - High
     - The latch PMOS keeps the winning output above 0.8 VDDA at ff_hot, CLK1 lasts no longer than the slowest 2 mV decision needs, and the comparator's current budget carries the branch current.
     - comparator_delay prints both DECISION edges and the winning output's lowest level while CLK1 is high; adc_current at tt.
   * - F6
     - A signed sum of the reference currents cancels VREFP against VREFN and reads 42 µA or more too low.
     - Medium
     - The current figure is the sum of the magnitudes of each source's average, each printed.
     - A measurement test in which a resistor between VREFP and VREFN reads twice its current.
   * - F7
     - A configuration of kind models runs neither DRC nor LVS, so errors in the drawn blocks would pass.
     - High
     - The comparator, trim_array and clk1_gen each get a configuration of kind analog when their drawing starts.
     - ``signoff run`` on signoff/comparator.toml, trim_array.toml and clk1_gen.toml runs Magic and KLayout DRC, LVS and extraction, and the planted branch on the wrong input fails LVS there.
   * - F8
     - The first CI estimate of 25 minutes missed most of the mismatch runs.
     - Low
     - Searches stay in one ngspice session a sample, sndr takes 5 samples, and the fault that must move a model figure aims at model_agreement.
     - Bench durations are read from the CI run's log.
   * - R1
     - The SAR logic's clock-to-output delay is in no budget. The DAC is given 3 ns to settle before CLKC rises 4 ns after the edge, which leaves about 1 ns for the placed logic, while sky130_fd_sc_hd takes about 1.5 ns at the slow corner. The d_cosim logic has no delay, and default I/O delays would let STA accept DAC outputs as late as 6.4 ns.
     - High
     - The logic's clock-to-output delay is budgeted at 1.5 ns at most. The transistor benches delay every d_cosim output by 1.3 ns ahead of its kit buffer, so the DAC gets only what the chip gives it. The flow's SDC must constrain DAC, TRACK, CMP_EN and DECISION to these times.
     - adc_dc and adc_current run with the delay. The SDC and the slack rows come with the flow, which is not built yet.
   * - R2
     - A comparator much quieter than the step saturates both counts (64 ones and 0 ones), so the nearest-half rule has nothing to choose by and can keep a code that leaves more than 2 mV.
     - Medium
     - When both counts are saturated the procedure counts further batches of 64 until one code gives mixed decisions. At its limit (1024 decisions a code, 256 in the benches) it keeps the lower code and reports the search unresolved, never as a choice. Stopping with an error there, as first built, failed every part with nominal devices, whose balance lies midway between codes -1 and 0 by design. An unresolved part can be left up to one step less the band that its noise resolves, so the residual row is held by the step size.
     - pytest cases with noise a tenth of a step, which must never report the farther code as resolved; trim_search and adc_dc print trim_unresolved, and the project's own row residual_offset_half_noise runs trim_search with half the estimated noise at tt and ff_hot, 5 samples each.
