Design review
=============

The plan was reviewed against the specification before any design work, by reading and arithmetic, with each finding backed by a failing case. A second reading of the plan added R1 and R2. The review of the first build, by reading its netlists and decks and by runs of its benches, added A1 to A6, a second reading of the revised plan added B1 to B4, and the review of the drawn core and the model added C1 to C5, C11, C12 and C13 (C6 to C10 concern the logic, the flow, the model and the datasheet, and are not yet covered). Every fix below is part of the design, and no requirement was eased for any of them.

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
     - ``sampler_rc`` bench at ss_cold and ss_hot (make sampler-rc, outside CI), then dc_codes at every corner and sndr on the model, whose characterisation measures the lag over the input range at each corner and sample. The plain gates miss 100 ps at ss_cold (design notes), yet sndr gave 49.2 dB at worst (ss_cold, sample 2) in the CI run of commit dfbc115.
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
     - adc_dc prints each code and its distance to the nearest transition, and model_agreement compares the model's codes with the transistors' at every corner (1 LSB at worst, tt, in the CI run of commit dfbc115).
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
     - adc_dc and adc_current run with the delay. flow/sar_logic.sdc holds every output to 1.5 ns after the edge and gives DECISION its latest arrival at 5.7 ns, and sar_flow gave a setup slack of 0.073 ns at ss_100C_1v60 and 0.989 ns at ff_n40C_1v95 with a 5 % derate, in the CI run of commit dfbc115.
   * - R2
     - A comparator much quieter than the step saturates both counts (64 ones and 0 ones), so the nearest-half rule has nothing to choose by and can keep a code that leaves more than 2 mV.
     - Medium
     - When both counts are saturated the procedure counts further batches of 64 until one code gives mixed decisions. At its limit (1024 decisions a code, 256 in the benches) it keeps the lower code and reports the search unresolved, never as a choice. Stopping with an error there, as first built, failed every part with nominal devices, whose balance lies midway between codes -1 and 0 by design. An unresolved part can be left up to one step less the band that its noise resolves, so the residual row is held by the step size.
     - pytest cases with noise a tenth of a step, which must never report the farther code as resolved; trim_search and adc_dc print trim_unresolved, and the project's own row residual_offset_half_noise runs trim_search with half the estimated noise at tt and ff_hot, 5 samples each.
   * - A1
     - kickback printed 1.4 mV at ss_cold and 4.1 mV at ss_hot still on TOPP - TOPN at the next reset after one decision at 2 mV. On floating plates a shift that follows the previous decision is a history error of up to half an LSB on the next bit, and the comparator benches drive their inputs from 100 Ω, which hides it.
     - High
     - A hand run of kickback at ss_hot with the top plates and the comparator's inner nodes saved across the reset put the cause in the measure, not the circuit. Its baseline was read at 23.9 ns, while the MSB trial was still settling (TOPP - TOPN 6.12 mV there against 2.04 mV at the end), and the charge left across the reset was about 4 µV. The settled figure was removed, and kickback_history decides twice on floating plates, first well clear of the input with either sign and then by bisection near the threshold, and prints the threshold's shift between the two histories. Its own row history_shift holds it to 0.5 mV at every corner, because a shift that follows each decision adds about its own size in rms error and 0.5 mV rms in quadrature with the SNDR budget costs about 0.1 dB.
     - history_shift in ``signoff run signoff/mayarc.toml`` at every corner, extracted core: 0.094 mV at tt, ss_cold and ff_hot and 0.188 mV at ss_hot in the CI run of commit 4ed564f.
   * - A2
     - Extraction adds wiring to OUTP and OUTN, which shrinks the trim step and the range, and the step at 1.62 V must stay between the range at ss_cold and the residual offset at ff_hot, a window that the schematic's 2.17 to 2.51 mV already filled.
     - High
     - The routes between the drawn cells were budgeted from the placement (B1). The trim rows alternate so that OUTP and OUTN carry the same wiring, and the trim unit was lengthened from L 0.24 to 0.30 µm for the extracted load. trim_range prints step_mv and offset_0_mv, and the design notes hold the window's arithmetic (Trim window).
     - trim_range at vdd = 1.62, extracted: step 2.001, 2.288 and 2.381 mV and range 30.46, 34.76 and 36.13 mV at ss_cold, tt and ff_hot. residual_offset and residual_offset_half_noise in the same run as A1: at most 1.922 mV over 20 samples (tt and ff_hot) and 1.828 mV over 5 samples (tt and ff_hot).
   * - A3
     - trim/trim.tcl shipped with 1024 decisions a code while trim_search and adc_dc ran 256.
     - Medium
     - The procedure's default limit is 256 decisions a code, and the benches call it without options. At 256 decisions the nearest-half rule resolves a code whose threshold lies within about 2.7 σ of the input noise, about 0.6 mV at tt and 1.62 V.
     - tests/test_trim.py and trim_search, both on the default.
   * - A4
     - The first landing's CI took 35 minutes on schematics, 157 CPU-minutes of it in trim_search, against the 30 minutes that the specification aims at, and extracted netlists are slower.
     - Medium
     - The trim counts run on a 100 ps step limit and the residual on 20 ps, and the converter's runs use the KLU solver, which gave the same decisions as Sparse 1.3 in 10 % less time. The same samples, corners and decisions are simulated.
     - The CI run of commit c3f7769 took 39 minutes for make check on 8 cores, 9 over the aim. Its benches took 280 CPU-minutes, 170 of them in the 80 trim searches (README, Using it). The item stays open in signoff/pending. With the model and the flow added, the CI run of commit 2f3e28c took 47 minutes, 161 run-minutes of it in the trim searches (B4).
   * - A5
     - xschem/sampler.sch still gave the top switch's share of the MSB gate's lag from before the switch was cut to 80 µm.
     - Low
     - The note now gives 255 ps at 0.86 V and ss_cold, 150 ps of it from the top switch.
     - ``make sampler-rc``, outside CI.
   * - A6
     - At ff_hot adc_dc read code 7 for -0.95 V (ideal 6, 0.6 LSB below the 6/7 transition), and eight of sixteen inputs a quarter LSB from a transition read one code off, high on the negative half and low at the top: a gain below 1 of about half a percent with an offset, growing from ss_cold to ff_hot.
     - Medium
     - The comparator's common-mode kick of about 50 mV recovers through the DAC drivers, and at ff_hot the NMOS legs had twice the PMOS legs' resistance, which turned the kick into a differential step proportional to the code during the decision (design notes, Codes one high on the negative half at ff_hot). The NMOS pairs of B3 to B7 are 4/3 as wide. This is a partial fix: no driver size clears every corner while the kick reaches the plates, and a static gain of about +0.16 LSB at the range ends at tt was not examined.
     - Hand runs of the converter outside CI, 20 inputs a quarter LSB either side of transitions at trim code -1: 0, 9 and 0 codes wrong at tt, ff_hot and ss_cold before, 0, 2 and 2 after. dc_codes at every corner in ``signoff run signoff/mayarc.toml``. Open in signoff/pending.
   * - B1
     - OUTP, OUTN and CLK1 ran between the drawn cells as bare nets, so once the cells lost their wire loads no extracted netlist held these routes, and 1 to 2 fF on OUTP moves the trim step by 1.5 to 3 %.
     - High
     - netlist/comparator_wires.spice holds the routes' capacitance, estimated from the drawn placement (2.5 fF on each of OUTP and OUTN, 6 fF on CLK1), and is instanced in mayarc_core.spice and in every bench that holds the comparator.
     - Every row of ``signoff run signoff/mayarc.toml`` and the block rows of signoff/comparator.toml and clk1_gen.toml. The estimate has since been replaced by the drawn group's routes (C3).
   * - B2
     - Some slips that look serious move no row, so a planted fault must be shown to move its row before it is listed.
     - Medium
     - Each fault was run on a patched copy first. CLK1 footers driven by CLKC raised the supply current at tt from 195.2 µA (extracted) to 255.0 µA, below the 280 µA limit, so it is not listed. The SR latch's set inverter drawn with a PMOS of L 1.5 µm for 0.15 µm gave a delay at 2 mV of 2.91 ns at ss_hot and is listed, as is a parallel branch of the comparator's layout on the wrong input, which LVS refuses. The model's fault swaps DACP3 and DACP4 on the p array in mayarc_core.spice, which the model does not see because it characterises the cdac cell alone. The search then adapts around the swapped weights, so the codes differ by 4 to 5 LSB rather than 8. The logic's fault registers DATA from the trial code, one decision early, which the logic bench counts in 1,024 of 2,048 conversions.
     - The faults check of ``signoff run`` on signoff/mayarc.toml and signoff/comparator.toml. In ``signoff run signoff/mayarc.toml --release`` on commit dfbc115 the swapped DAC bits gave a model_agreement of 4 to 5 LSB at the four corners, the early DATA 1,024 failures of logic_bench, and the SR latch 2.91 ns at ss_hot.
   * - B3
     - A history shift of 1.8 mV alone would take the SNDR from about 47.5 to 46 dB, unseen by a model without it.
     - High
     - history_shift holds the shift to 0.5 mV at every corner (A1), so the model can state that it leaves it out.
     - history_shift as in A1, 0.188 mV at worst (ss_hot) in the CI run of commit dfbc115. model/comparator_model.sv states that it leaves the shift out.
   * - B4
     - The model, the logic flow and their runs add about 300 CPU-minutes in all, over 37 minutes of CI on 8 cores.
     - Medium
     - The model runs the production trim procedure against its own comparator, model_agreement gives the transistor converter the model's code, so neither repeats a transistor trim search, and the four configurations run side by side. The characterisation is one .noise run, one bisection at code 0 and one at code +15, one transient for delay against input, one AC run for the DAC and one for the sampler, about a minute a corner and sample.
     - The CI run of commit 2f3e28c took 47 minutes for make check on 8 cores, 17 over the aim. model_sndr took 19 run-minutes, model_agreement 14, sar_flow 1.1 and sar_logic 0.1, and the three planted faults of the converter took 7 minutes of wall time, most of it the fault on the DAC bits rerunning model_agreement at every corner (README, Using it). The item stays open in signoff/pending.
   * - C1
     - The comparator benches lacked the core's 10 fF on DECISION and 8 fF on CLKC. With them the locked comparator_delay deck gave 1.496 to 1.537 ns at ss_hot, because both outputs fell to about 0.73 V, the branches held them there while CLK1 was high, and DECISION rose only as CLK1 ended.
     - High
     - Every comparator bench carries the core's loads (bench/comparator_front.sp). CLK1 now ends once the outputs have integrated (bias resistor 165 kΩ, driver PMOS 6 µm), the footers are 1.2 µm and the SR latch's inputs 3/1.5 µm (design notes, Branches inverting a small decision, Delay on the converter's top plates). A longer CLK1 was found to invert small decisions at ss_cold.
     - delay_2mv at four trim codes and every corner on the extracted group in ``signoff run signoff/mayarc.toml``; group_delay in signoff/comparator_group.toml.
   * - C2
     - The comparator rows were benched on 0.75 pF driven through 100 Ω at vdd/2, while the converter's top plates float 35 to 55 mV lower and fall further during the decision.
     - High
     - The delay, offset, trim-range and trim benches precharge and release the plates through the converter's own sampler and clock generator and apply the trial level on the bottom plates. The top switch's NMOS is 20 µm instead of 80 µm, which halves the common-mode drop.
     - comparator_delay, comparator_offset, trim_range and trim_search at every corner; the front end's common mode against the converter's at tt, ss_cold and ff_hot in hand runs (13, 14 and 8 mV apart with the 80 µm switch).
   * - C3
     - The trim range's margin at ss_cold (0.46 mV) was smaller than what 3.5 µm of undrawn route imbalance moves it.
     - High
     - The comparator, trim array, CLK1 generator and SR latch are one drawn group, placed and wired by layout/comparator_group.tcl and extracted with their routes. OUTP and OUTN are mirror images and carry 24.72 fF each, 0.003 fF apart. netlist/comparator_wires.spice is gone.
     - trim_range at every corner on the extracted group; signoff/comparator_group.toml with its LVS fault (a via left out on CLK1).
   * - C4
     - The trim search counted on a 100 ps step while the residual was measured on 20 ps, and the two disagreed by up to 0.34 mV.
     - Medium
     - The counts and the residual run on one session and one step limit of 25 ps; 50 ps still moved the thresholds at codes -1 and +1 by up to 0.219 mV on the extracted group.
     - time_step at tt (own row, at most 0.05 mV against a run on 12.5 ps).
   * - C5
     - No bench covered the first decision after the converter's idle reset, which is the one that the production trim reads through DATA[7].
     - Medium
     - first_decision prints the first decision's threshold against the steady one at codes -16, 0 and +15 at every corner (own row, at most 0.3 mV). ``make trim-converter`` runs the production procedure through the transistor converter at tt, reading DATA[7] with shorted inputs, and prints the converter's offset at the chosen code.
     - first_decision_shift in ``signoff run signoff/mayarc.toml``; ``make trim-converter`` outside CI.
   * - C11
     - The benches took about 304 single-thread minutes, about 2.5 hours of CI on a 2-core machine.
     - Medium
     - The decks change sources by alter and run each bisection as one continuous transient, the trim session runs one transient from one operating point, and the trim array extracts to 82 transistors instead of 216. The floating front end and the 25 ps step that C4 needs cost more than these saved, so the item stays open.
     - The CPU time of the last ``.ci/run``, in the README and signoff/pending (ci_time).
   * - C12
     - comparator_block timed the losing output through vdd/2, which both outputs cross within 10 ps before the latch decides.
     - Medium
     - The cell's row times CLKC to the instant when OUTP - OUTN reaches vdd/2.
     - comparator_block_delay in signoff/comparator.toml; it misses the cell's own 1.1 ns at ss_hot and is open in signoff/pending.
   * - C13
     - The main input pair sat side by side, common-centroid only with the branches, so a gradient moved it whenever the main and branch weights differ.
     - Medium
     - Each side's main device is two halves of 2/0.35, crossed in a quad at the centre of the array, with the branches half a pitch further out.
     - LVS of signoff/comparator.toml with four separate halves; the layout's own offset, from the layout and its mirror image, fell from +0.56 to +0.08 mV at tt (hand runs).
   * - H1
     - README and datasheet gave an earlier design's figures and called the failing residual offset met.
     - Medium
     - Both give commit 40cdf91's CI run, state both residual rows missed, and refer offsets to the converter's input.
     - Figures read against that run.
