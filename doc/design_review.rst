Design review
=============

The plan of popmix was reviewed before design work by reviewers who had only the specification and the plan. A second reading of the plan found three more cases. Each finding is kept here in the project's terms, with its severity, the fix that was made and the test or run that covers it. Severity is high where a row could pass on a receiver that does not work, and medium where a figure is misstated.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim DAC that only moves current from one OTA input to the other spans half the range that is needed (about 3.7 mV each way at ff_cold), so a 5 mV offset saturates the search and leaves more than 2 mV.
     - high
     - Push-pull bits (each bit sources into one input and sinks the same current from the other), giving about 9 mV each way at tt and 7.3 mV at ff_cold, with no common-mode current. popmix_cal raises cal_sat when every decision went one way.
     - residual_offset at four corners with 8 samples, offset_before_trim printed, and the logic testbench cases beyond both ends of the range, which expect cal_sat.
   * - 2
     - The low-noise input pair needs a gm near 27 mS, so 100 MHz of GBW needs about 40 pF of Miller capacitance a side. The right-half-plane zero then falls near 20 MHz, and a common-mode loop crossing at 25 MHz or more keeps little margin at ss_hot.
     - high
     - Miller capacitors of 33 pF a side with nulling resistors of about 300 ohm, above 1/gm2 (117 ohm at ss_hot). The common-mode loop keeps 63.9 degrees at its worst corner (ff_cold) after the capacitors across its sense resistors were raised to 1 pF.
     - loop_phase_margin and cmfb_phase_margin at four corners.
   * - 3
     - A start-up bench judged against its own last sample reads zero for a CMFB stuck at a rail. With the 10 kHz coupling of the on-state network nothing settles within the run either.
     - high
     - Settled means the output common mode within 5 mV of the vcm node, the differential output within 5 mV of zero and the input tail current within 10% of its design value. A run that is still unsettled at its end prints no figure. Transient benches use the 100 pF application coupling.
     - startup at four corners, and the planted CMFB sign fault, which must fail it.
   * - 4
     - Calibration was never judged on transistors. With the comparator inputs swapped the search runs to a rail and leaves about 100 mV at the output, while the small tone still converts with full gain.
     - high
     - The chain bench prints its gain only when cal_done rose before the tone, cal_sat stayed low and the output offset after calibration is within 40 mV.
     - function_typical and function, and the planted comparator-polarity fault, which must fail function_typical.
   * - 5
     - A DAC of 63 unit cells triples the transistor count and every transient with it, and the trim bench with four settling phases a sample does not fit in CI.
     - high
     - One instance per bit with m equal to mult, trim in two transients, 0.5 us of settling in rx, faults on rows with few runs.
     - CPU time per bench and the CI wall time, recorded in the README.
   * - 6
     - The noise estimate dropped the factor (1 + (R + RB)/Rf_diff)^2 on the OTA and DAC terms, and .noise gives the source its noise at the corner temperature while F divides by kT0.
     - medium
     - The source resistor is held at 290 K in the noise deck, G is the on-state gain from the source EMF in the same deck, and the formula in doc/error_budget.rst carries the missing factor. The OTA reached 1.26 nV/rtHz at tt and 1.47 at ss_hot against targets of 1.05 and 1.25, and the row is still met (8.36 dB at ss_hot).
     - noise_figure at four corners. Each noise run prints its figure only when the source resistors' output noise equals 4kT0 Ra G^2 within 1% and the poly feedback resistor makes noise.
   * - 7
     - A pfet_01v8 pair at a 0.5 V input leaves about 60 mV for its tail source at 1.71 V and ss_cold.
     - high
     - The OTA input pair, the CMFB sense pair and the comparator input pair are pfet_01v8_lvt.
     - Every row at ss_cold, and the tail-current condition of startup at ss_cold.
   * - 8
     - The shunt relation with 8/pi^2 holds for a coherent two-tone input. For one tone into this one-channel mixer the image is re-radiated too and the factor is 4/pi^2, so sizing from the two-tone form misplaces the match by a factor of four.
     - high
     - The design is sized from the single-tone form. The match comes from Rsw and the small input resistance of the transimpedance stage.
     - doc/error_budget.rst, beside the rx runs at typical.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The OTA has a second stable state with its outputs at vdd. The inputs follow the outputs through Rf, the PMOS pair turns off, the second stage turns off and its PMOS loads hold the outputs high. A slow ramp or a brown-out can lead there.
     - high
     - Every first-stage load of the OTA is under common-mode control, so the CMFB can turn the whole pull-down off, and two start-up devices (xm15, xm16) pull the first-stage outputs up when the output common mode sits far above vcm, which turns the second stage on again. Without them the outputs stayed at vdd for the whole run at ss_cold.
     - startup_slow and startup_high, rows of the project's own at four corners.
   * - 10
     - No transistor bench gives the calibration an offset that it must correct. Both benches sat near mid-code, so swapped DAC bits or a search that never moves would pass.
     - high
     - The chain bench injects 40 uA into one OTA input and out of the other (12.5 codes, about 3.6 mV at the input), with either sign, and requires the calibrated code within 1.5 codes of the code that this predicts. The trim bench injects +4, -4, +6 or -6 mV in series with one OTA input in every sample and reports how far the chosen code lies from the code that the measured offset, the injection and the step predict.
     - function, function_negative_offset, calibration_code and calibration_code_negative_offset on the chain bench, and residual_offset with the injection in trim.
   * - 11
     - With the LO stopped one switch pair conducts and the port is coupled through 100 pF, so the feedback factor is one at DC and the differential loop keeps about 20 degrees of margin. The on-state network of the loop bench passes 10 kHz and does not show it.
     - high
     - A 9.7 pF capacitor across each Rf sets the feedback factor at high frequency. Without it the loop kept 43 to 50 degrees over the corners with the LO static, and with it 74 to 94 degrees. The baseband bandwidth falls to 3.1 MHz at tt and 2.5 MHz at ss_hot, above the 2 MHz limit.
     - loop_static, a row of the project's own at four corners, to the same 55 degree limit.

Cases from the review of the first landing
------------------------------------------

The first landing was read again as at a design review, the shortest benches were run at six crossed corners, and the core was drawn. These cases came out of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Calibration was never shown from a real power-up. The trim DAC's gate filters settle with a 2 us time constant, so 11 ns after the ramp, when startup called the receiver settled, the DAC had reached 0.003% of its final current and 95% only about 11 us later. A search started then ends far from the right code with cal_sat low.
     - high
     - A power-on delay, charged by a quarter unit from the bias, bypasses both filter resistors with transmission gates until 0.8 to 1.1 us after the ramp. The references are 16 units, so the filter capacitors slew within the delay. Settled now includes the DAC's source and sink totals within half a unit of the operating point. The delay does not run again after a brown-out, and the design notes give the DAC's recovery there.
     - startup at four corners with the DAC condition, and chain, which now starts from a supply ramp with cal_en 2 us after it.
   * - 13
     - The start-up benches read the OTA tail by device name, which an extracted netlist renumbers, so every startup row would fail to run once the OTA is drawn.
     - medium
     - Settling is judged against the operating point at full supply: the supply current within 0.3 mA (10% of the tail) and the outputs within 5 mV of vcm. The inner nets that benches probe (cms, cmd, tail, d1p, d1n) are labelled in the OTA's top cell.
     - startup, startup_slow and startup_high on the extracted core, and loop and loop_static, which inject at cms.
   * - 14
     - signoff's extraction has one device per finger. The OTA becomes 1,440 devices and a whole-receiver transient slows by about twenty times (200 ns of rx took 245 s against 13 s).
     - high
     - The project's own extraction (tools/extract.tcl) keeps Magic's wiring capacitance and tools/merge.tcl merges parallel fingers, resistor segments and MIM units into one line each. The OTA is 35 lines. signoff matches the merged netlist against the schematic and its capacitance against Magic's.
     - tests/merge.test, the LVS and capacitance checks of each configuration, and the CPU of rx at tt in the README.
   * - 15
     - A merged device needs the junction areas of its fingers and the mismatch of its whole width. Magic puts a node's whole diffusion on one finger, which m would multiply again, and a merged line with mult 1 draws the mismatch of one finger (15 times too large for a 240-finger pair).
     - high
     - Each merged line carries m = mult = count and the group's ad, as, pd and ps totals divided by the count.
     - tests/merge.test checks the per-device areas, the totals per node, mult and m on a netlist with a known answer.
   * - 16
     - At ss, 1.71 V, 85 C with low passives the common-mode loop kept 55.9 deg with the LO stopped on the schematic, with the 60 deg aim for the extracted core. A pole near 17 MHz at the load mirror gate takes about 40 deg at the 15 MHz crossover.
     - medium
     - Sense capacitors 1.85 pF and a nulling resistor of about 420 ohm. A lower common-mode gain was tried and dropped, because the output common mode then moved up to 9 mV under mismatch. The extracted core keeps 64.4 deg there.
     - loop_static at the six crossed corners (design notes, Crossed corners).
   * - 17
     - The loop benches measured the margin at the first 0 dB crossing only. With the LO stopped the differential loop gain comes back above 0 dB between 100 and 250 MHz at the cold corners and crosses again near 250 MHz.
     - medium
     - The loop benches take the smaller margin of the first and the last crossing.
     - loop, loop_static and ota_loop.
   * - 18
     - With the LO path extracted the receiver drew 11.02 mW at tt, within 10% of the 12 mW limit, and the bias cut that mended it left 2.205 MHz of bandwidth at ss_hot, within 10% of 2 MHz.
     - medium
     - OTA bias 48 uA, DAC references 16 units, smaller cross-coupled LO inverters, and 8.5 pF feedback capacitors.
     - power and baseband_bandwidth on the extracted core.
   * - 19
     - The comparator polarity fault was caught only by a 12 to 15 minute chain run, most of the faults' share of CI.
     - low
     - A polarity bench on the whole receiver checks the decision against the sign of the output, about 7 s a corner.
     - comparator_polarity at four corners, and the comparator_swap fault, which must fail it.
   * - 20
     - Capacitance-only extraction leaves out wire and contact resistance. A trial with resistance gave 39.3 ohm of switch resistance at ss_hot against the 35 ohm row of the quad, and an LO crossing of 1.03 V at tt against the 1.0 V row of the final inverters, mostly from diffusion contacts and the final nfet's 6 um fingers contacted at one end.
     - medium
     - None in this landing. The architecture (Model and layout) asks for capacitance-only extraction, and every row is judged on it. The final nfet in 8 fingers would cut its gate resistance about four times.
     - Not covered. A resistance-extracted run of the quad and final inverters is recorded in the design notes.

Cases from the model, logic and flow
------------------------------------

The real-number model, the logic benches and the stock flow were built against the drawn core, and each was checked on its own before the whole run. These cases came out of that work.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The ideal mixer relation, (2/pi) v_s behind Ra + 2Rsw with the dc Rsw, put the model's gain 0.88 dB above the transistors at tt, beyond the 0.5 dB of model_agreement. The final LO inverters leave both switch pairs nearly off for 6 to 11% of each period, and the port voltage rises in that gap.
     - high
     - The model computes the mixer from the switch conductance against gate voltage and the LO waveforms at the quad gates, as a periodically time-varying network with the baseband held over a period.
     - model_agreement at four corners on the extracted core.
   * - 22
     - With the switches measured at 0.5 V the model missed the transistors by 0.41 to 0.54 dB at ss_cold, ss_hot and ff_cold. vcm is a fixed fraction of the supply, so the baseband sits at 0.475 V at 1.71 V and the switches have more gate drive than the sweep gave them.
     - high
     - The switch sweep and the LO transient hold source and drain at the baseband level read from the receiver's own operating point.
     - model_agreement at four corners.
   * - 23
     - A dac bit of the wrong weight would move every code above it, and a model that took the dac from its nominal step would not show it.
     - medium
     - The model takes each bit's current from the dac bench at the corner. A row of the project's own runs the search on the model against 13 offsets from -6 to 6 mV and holds the worst residual to 2 mV.
     - model_trim_sweep at four corners, and the dac_bit_weight fault (bit 4 with bit 5's current sources), which must fail it.
   * - 24
     - The first constraints for the stock flow timed cmp as an asynchronous input with no hold check, although the comparator is strobed by the same clock and decides 1.6 to 2.7 ns after the rising edge.
     - medium
     - cmp is an input of clk with 5 ns maximum and 0.5 ns minimum delay.
     - flow_setup_slack and flow_hold_slack.
   * - 25
     - If cal_en is high when rst_n is released, popmix_cal sees a rising enable after its synchroniser clears and starts a search without a new edge from the system.
     - low
     - None. A search from reset with cal_en high is a valid start, and the datasheet states it.
     - Not covered by a check. The datasheet's calibration sequence describes it.
   * - 26
     - After a half-scale code step the model's output is still about 0.3 LSB from its final value at the first decision (tt), so a decision for an offset within 0.3 LSB of a threshold can go the wrong way.
     - low
     - None. The residual row allows 2 mV, about six steps, and the code error rows of chain hold within 1.5 LSB.
     - residual_offset, calibration_code and the logic bench, whose offsets lie half a step from the thresholds.
   * - 27
     - An ngspice average whose window reaches past the end of the transient prints zero, with the window cut back, instead of failing. The trim bench's windows end exactly at the stop time.
     - low
     - None yet. A change of the trim bench's segment or settle times must keep each window inside its transient.
     - tests/trim.test checks the windows that the bench writes into its decks.
   * - 28
     - The trim bench read each segment as one average ending 300 ns after its change, while the baseband still moved with a time constant of about 73 ns at ss_hot. The residual transient starts from the operating point with the LO static, so the residual of ss_hot sample 6 read 0.62 mV against 0.47 mV settled.
     - medium
     - Three short averages 40 ns apart at the end of each 200 ns segment, extrapolated for one pole. A segment whose averages do not fall by a steady ratio stops the run.
     - residual_offset at four corners with 8 samples; tests/trim.test for the extrapolation and its refusals.
   * - 29
     - ngspice lowers trtol from 7 to 1 for the whole circuit when a deck holds an XSPICE device. One such device added to a 0.4 us slice of rx raised its time points from 14,076 to 34,204, and chain, the only bench with the logic in it, ran to a tighter truncation tolerance than the benches its figures are compared with.
     - low
     - None. At trtol 7 the co-simulation of popmix_cal stopped on a step that ngspice took back (time reversal in Icarus) at ss_cold and ss_hot, so chain keeps the tolerance that ngspice sets.
     - function_typical, function and the calibration rows of chain, and chain's time per run in the README.

Cases from the review of the built receiver
-------------------------------------------

The receiver as built, with every row met on the extracted core, was read again with a clean-clone run and a count of where the CI time goes. These cases came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - `.ci/run` failed on a machine without gnuplot, because the datasheet plot tests call it and the script did not install it.
     - high
     - `.ci/run` installs gnuplot-nox with the other Debian packages and checks that every tool the tests call is on the path.
     - `.ci/run` on a clean clone on a machine where gnuplot was absent.
   * - 31
     - The trim DAC's filter bypass ran once after power-up. A supply dip to 1.0 V for 2 us left the source and sink totals 40 to 65 uA low when a search could start 2 us after the return, and such a search lands about 10 codes off. startup_slow judged the OTA alone.
     - high
     - popmix_cal raises trim_refresh for the first 16 clocks of every search, which closes the bypass switches. 8 clocks left 2.8 uA at tt.
     - brownout_dac at four corners (brownout bench), function and function_typical, which calibrate through the refresh.
   * - 32
     - popmix_cal decided each bit 5 clocks after the trial changed. With the slowest corner's model the output was still 0.36 LSB from its final value, and offsets 0.3 LSB from the thresholds of codes 16, 32 and 48 gave 8 wrong codes of 18.
     - high
     - Each trial is held 8 clocks.
     - logic_bench, whose threshold cases run with the model parameters of tt and of ss_hot.
   * - 33
     - An enable taken from the first synchroniser stage aborted one clock early and still passed the logic bench, whose aborts fell where the code did not change on that clock.
     - medium
     - An abort case placed so that the held code changes on the clock where the abort takes effect.
     - logic_bench.
   * - 34
     - The trim bench searched with the typical model parameters at every corner and sample, so the time constants, gain, comparator delay and noise of the search were those of tt.
     - high
     - The trim bench takes every parameter of the search from block decks and its own transients at the same corner and sample.
     - residual_offset at four corners with 8 samples; tests/check_model_args.test for the committed parameter files.
   * - 35
     - The comparator was strobed through reception. Each strobe kicked the output common mode by -16 and +3 mV, and harmonics of 20 MHz fell on multiples of the LO.
     - medium
     - popmix_cal gates the strobe (cmp_clk) with a falling-edge enable, so that it runs only during a search. The benches take the strobe from it, and rx holds it low.
     - strobe_stopped at four corners (chain), logic_bench for the strobe's pulses.
   * - 36
     - Magic's full DRC of the routed GDS of popmix_cal found 22 licon.8a errors in sky130_fd_sc_hd__clkdlybuf4s15_1 port buffers while the router reported no violation.
     - medium
     - The cell is kept out of the flow, and the flow bench counts Magic's DRC errors in 6_final.gds. make test-logic simulates the routed netlist with the kit's cell models.
     - flow_drc; make test-logic.
   * - 37
     - chain co-simulated popmix_cal through d_cosim, which holds the whole circuit at a truncation tolerance of 1 and cannot take back a step, and the planted DAC fault reran the whole model bench at four corners. CI took 224 to 249 minutes of user CPU against a budget of 150.
     - medium
     - chain runs popmix_cal synthesised into native XSPICE gates at the usual tolerance, the DAC fault reruns the short trim_sweep bench, and rx reads its tone from 0.3 to 1.3 us after a check at ss_hot.
     - test-gates (equivalence with the RTL, ngspice against Icarus), function and function_typical, model_trim_sweep; the CI time in the README.
   * - 38
     - The model's IIP3 was about 3 dB optimistic. Its third-order term came from a static sweep, kept to the cubic, while the products are made inside the OTA loop whose gain falls to about 4 at 1 MHz, and its two-tone levels lay where the transistors clip.
     - high
     - The model bench takes the third-order behaviour and an output limit from an on-state two-tone at the IF on transistors at the same corner, and runs its own two tones below compression with the slope checked.
     - model_iip3_agreement at four corners; the stretch iip3 row reads the corrected model.
   * - 39
     - With wire and contact resistance the quad's switches reached 39.3 ohm at ss_hot against their 35 ohm row, and the final inverters crossed at 1.033 V at tt against 1.0 V. About 5 ohm a switch sits in the diffusion contacts and local interconnect of each column.
     - medium
     - The quad is fed from its centre with metal3 and metal4 straps and its switches are 76 um wide (4.75 um fingers). The final nfets have 4 um fingers. Both blocks are judged with parasitics rc in their own configurations, and the noise estimate adds the wires' 6.86 ohm to each conducting switch.
     - switch_resistance and lo_crossing with rc at four corners; noise_figure.
   * - 40
     - The merged extraction counted a node's junction twice where a dummy repeats the node's whole diffusion (the OTA's tail at 3,584 um2 against 1,810 drawn), and tests/merge.test expected the double count.
     - medium
     - The merge keeps a dummy's repeat only for what the fingers' shares leave.
     - tests/merge.test cases 1.3, 1.7, 1.12 and 1.13.
   * - 41
     - The extraction kept Magic's metal4 over metal3 coupling across each MIM unit (about 82 fF a unit), which the plate shields: 1.49 pF from each OTA output to its Miller node and 3.1 pF of the OTA's wiring.
     - medium
     - The merge takes the kit's metal4 over metal3 coefficients for each unit's plate off the coupling between the two plate nets, and stops where that coupling is missing or too small.
     - tests/merge.test cases 1.14, 2.9 and 2.10.
   * - 42
     - Compression, two-tone linearity and blockers were never run on transistors, and a -10 dBm blocker 20 MHz above the LO took 3.7 dB off the wanted gain at tt, with 121 mV of blocker across the OTA inputs.
     - high
     - Transistor benches for the two-tone and the blocker, sweeps at tt and ss_hot in `make linearity`, and a blocker row at every corner. Three attempts each to raise the IIP3 and the blocker point are recorded in the design notes (Linearity and blockers). None keeps the power and the LO-static margin, so both stay open.
     - blocker_desensitisation at four corners and the linearity records, both listed in signoff/pending while unmet.
