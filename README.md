# popmix

popmix is the receive front end of a 902 to 928 MHz ISM radio on SKY130. A 50 ohm differential antenna port drives a double-balanced passive mixer of four nfet_01v8 switches directly, with no LNA. The switches commutate the RF current into a transimpedance baseband, a fully differential two-stage Miller OTA with resistive feedback, which makes the conversion gain. At start-up a successive-approximation search (popmix_cal) drives a 6-bit push-pull current trim DAC at the OTA input until a StrongARM comparator on the baseband output flips, which cancels the DC offset with the LO running. popmix_cal refreshes the trim DAC's gate filters at the start of every search, so that a search may follow a supply dip, and strobes the comparator only while it searches, so that the outputs are quiet during reception. The switch quad, the final LO inverters and the OTA are drawn, and every bench simulates them from their extracted layout. A real-number SystemVerilog model of the receiver (model/popmix_model.sv) takes its parameters from transistor runs of the blocks at each corner, carries the calibration search and the linearity records, and is held to the transistors' conversion gain. Transistor benches measure the in-band compression, the two-tone IIP3 and the wanted gain against a blocker. popmix_cal has a self-checking testbench around the model, a reset test, a run through the kit's stock OpenROAD flow with a gate-level simulation of the routed netlist, and a synthesised XSPICE gate netlist, proven equal to the RTL, that the whole-receiver bench runs. The datasheet is doc/datasheet.rst.

```
 lo_in_p/n --> lo_chain --> lo_final --> lop, lon (switch gates)
                                               |
 rfp, rfn --------------------------------> switch_quad --> bbp, bbn --+-- C_BB to vss
                                                                        |
                          trim_dac (push-pull current) -----------------+--> ota (+CMFB) --> outp, outn
                               ^                                        |      Rf || Cf        |
                               | trim[5:0], trim_refresh                +-------/\/\-----------+
 clk 20 MHz --> popmix_cal (SAR) <-- cmp <-- comparator <-----------------------------------+
                               |  cmp_clk (strobe, during a search) ----^
                               | cal_done, cal_sat   bias: 50 uA from the bench, vcm 0.5 V
```

## Results

Every figure below comes from the whole `.ci/run` on a clean clone of commit 166116c (21.6 minutes of wall time, 125.0 minutes of user CPU on 8 cores). That run passed `make test`. popmix ended SIGNOFF OPEN, because its blocker row is unmet and listed in signoff/pending, and the three drawn blocks' configurations ended SIGNOFF PASS. A second run on commit df236cc, after only documents and the sweep script had changed, exited 0 in 22.0 minutes of wall time and 130.1 minutes of user CPU, with eight figures moved slightly (seven of them at ss_cold) and no worst figure changed. In those runs the switch quad, the final LO inverters and the OTA are the project's own extraction of their layout (Magic's capacitance extraction with parallel fingers merged, which signoff matches against the schematic and against Magic's wiring capacitance), and the LO chain, baseband passives, trim DAC, comparator and bias are schematic netlists with estimated wire loads. signoff's report calls such a mixed netlist "schematic", because five of its blocks are. The worst value over the corners tt, ss_cold, ss_hot and ff_cold (and over the three LO frequencies and the mismatch samples, where a row has them) is given with the place where it occurred.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| conversion gain, port to differential output at 1 MHz IF | at least 20 dB | 27.03 dB (31.74 best) | ss_hot, 928 MHz | met, extracted core |
| S11 at the RF tone, LO running | at most -8 dB | -11.42 dB (-23.15 best) | ff_cold, 902 MHz | met, extracted core |
| power with the LO running | at most 12 mW | 10.69 mW | tt, 928 MHz | met, extracted core |
| baseband -3 dB bandwidth, on-state network, gain from the 50 ohm source's EMF | at least 2 MHz | 2.252 MHz | ss_hot | met, extracted core |
| OTA differential loop phase margin | at least 55 deg | 105.5 deg | ff_cold | met, extracted core |
| OTA common-mode loop phase margin | at least 55 deg | 72.0 deg | ff_cold | met, extracted core |
| DSB noise figure, an estimate with the quad's wiring resistance | at most 9 dB | 8.47 dB | ss_hot | met, extracted core |
| DSB noise figure at tt, an estimate (stretch) | at most 6 dB | 7.28 dB | tt | missed, gates nothing |
| start-up settling, trim DAC included | at most 2000 ns | 737 ns | ss_cold | met, extracted core |
| residual offset after trim, at the OTA input | at most 2 mV | 0.42 mV | ss_hot, sample 3 | met, 8 samples a corner |
| offset before trim, at the OTA input, zero trim current | printed | 0.013 to 0.422 mV | 32 samples | printed |
| whole receiver from a supply ramp, calibrates, then converts (function_typical) | at least 20 dB | 28.91 dB | tt | met, extracted core |
| the same at every corner (function) | at least 20 dB | 27.05 dB | ss_hot | met, extracted core |
| calibration time on the model (calibration_time_model) | at most 5 us | 3.325 us | every corner | met, model |
| calibration time on the logic bench (calibration_time_logic) | at most 5 us | 3.350 us | | met, logic |
| model gain less transistor gain (model_agreement) | at most 0.5 dB | 0.112 dB | ff_cold | met, model against extracted core |
| in-band IIP3 on the model (stretch) | at least 0 dBm | -1.91 dBm | ss_hot (best -0.32) | missed, gates nothing |
| self-checking logic bench failures (logic_bench) | 0 | 0 | tt and ss_hot model parameters | met, logic |
| outputs unknown after reset (logic_reset) | 0 | 0 | | met, Icarus |
| detailed-route violations, stock flow (flow_routing) | 0 | 0 | | met |
| worst setup slack, slow and fast, 5% derate (flow_setup_slack) | at least 0 ns | 9.27 ns | slow | met |
| worst hold slack, slow and fast, 5% derate (flow_hold_slack) | at least 0 ns | 0.156 ns | fast | met |

Rows of the project's own, from the same run:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| differential loop phase margin, LO stopped, 100 pF port coupling | at least 55 deg | 65.2 deg | ff_cold | met |
| common-mode loop phase margin, LO stopped, 100 pF port coupling | at least 55 deg | 71.3 deg | ff_cold | met |
| settling after a supply that stalls at 1.1 V for 20 us (OTA alone) | at most 2000 ns | 0 ns | every corner | met |
| settling from inputs and outputs held at vdd (OTA alone) | at most 2000 ns | 493 ns | ss_hot | met |
| trim DAC totals at the first decision of a search started 2 us after a dip to 1.0 V (brownout_dac) | at most 0.8 uA | 0.211 uA | ss_cold | met |
| calibrated code against 40 uA injected at the OTA inputs | within 1.5 codes | 0.99 codes | ff_cold | met |
| the same with the other sign, and its conversion gain | within 1.5 codes, at least 20 dB | 0.06 codes, 28.91 dB | tt | met |
| comparator strobe after calibration (strobe_stopped) | at most 0.2 V | 0.3 uV | ff_cold | met |
| output common mode peak to peak after calibration, tone on (output_quiet_after_calibration) | at most 8 mV | 3.94 mV | ff_cold | met |
| comparator decisions of the wrong sign, whole receiver | none | 0 | every corner | met |
| residual offset after the search on the model, worst of 13 offsets from -6 to 6 mV (model_trim_sweep) | at most 2 mV | 0.291 mV | ss_cold | met |
| model IIP3 less transistor IIP3 on the on-state network (model_iip3_agreement) | at most 1 dB | 0.011 dB | ss_cold | met |
| wanted gain lost to a -10 dBm blocker 20 MHz above the LO (blocker_desensitisation) | at most 1 dB | 4.86 dB (3.50 best) | ff_cold | unmet, in signoff/pending |
| Magic's full DRC errors in the routed GDS of popmix_cal (flow_drc) | 0 | 0 | | met |

The transistor sweeps too long for CI come from `make linearity` on commit 162fdd4 (doc/linearity_records.rst), on the extracted core at 915 MHz:

| Figure | Target | tt | ss_hot |
|---|---|---|---|
| in-band IIP3, two tones 1.0 and 1.2 MHz above the LO at -40 dBm each | at least 0 dBm | -1.34 dBm | -2.70 dBm |
| input 1 dB compression point | | -19.3 dBm | -18.5 dBm |
| blocker 1 dB desensitisation point, 20 MHz above the LO | at least -10 dBm | -16.7 dBm | -16.2 dBm |
| blocker 1 dB desensitisation point, 50 MHz above the LO | | -14.1 dBm | -13.9 dBm |

Neither target is met, and both stand in signoff/pending.

Each drawn block has a configuration of its own (kind analog, the same four corners), with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and one row on the block alone. The quad and the final inverters are judged there on signoff's extraction with wire and contact resistance (parasitics rc), the OTA with capacitance only:

| Block | Area | Row | Limit | Worst figure |
|---|---|---|---|---|
| popmix_switch_quad | 410 um2, 194.4 fF of wiring | on-resistance of the worst switch, with resistance | at most 35 ohm | 32.49 ohm at ss_hot (16.28 at ff_cold) |
| popmix_lo_final | 297 um2, 86.1 fF of wiring | crossing voltage of lop and lon at 928 MHz, with resistance | at most 1.0 V | 0.981 V at tt (0.704 at ss_cold) |
| popmix_ota | 78,286 um2, 9.3 pF of wiring | common-mode loop margin with a fixed feedback network | at least 65 deg | 70.4 deg at ff_cold (80.2 best) |

The receiver's benches simulate the merged capacitance extraction of the three cells. The wiring's resistance adds at most 6.86 ohm to each switch (rc against c in the quad's configuration, ss_hot), which the noise estimate puts in series with each conducting switch. The merge counts each node's junction once where a dummy repeats it, and takes Magic's metal4 over metal3 coupling across the MIM units off the OTA's plates, which the capm plate shields (3.1 pF of the 12.4 pF counted before).

In the chain bench cal_en came 2 us after a 1 us supply ramp, the search refreshed the trim DAC for 16 clocks and held each trial 8 clocks, and calibration finished 3.325 us after cal_en at every corner, with cal_sat low and the strobe stopped. The planted faults (tests/faults/) are a comparator with its inputs swapped at the top level, which must fail comparator_polarity; a CMFB with its sense polarity reversed in the OTA's schematic and drawing alike, which must fail startup; a half of one quad switch strapped to the wrong LO phase, which must fail LVS; bit 4 of the trim DAC given bit 5's current sources, which the model takes from the DAC bench and which must fail model_trim_sweep; and each trial bit of popmix_cal held one clock short, which must fail logic_bench. The run caught all five (four in popmix, the quad's layout fault in its own configuration). The rows and goals that are missed (the blocker row, the in-band IIP3 on the model and on transistors, and the noise figure at tt) and the part not built yet are listed in signoff/pending, and the design notes (Linearity and blockers) record three attempts each for the IIP3 and the blocker.

![switch quad](doc/popmix_switch_quad.png)
![final LO inverters](doc/popmix_lo_final.png)
![OTA](doc/popmix_ota.png)

The pictures are drawn by tools/layout_png.py from the GDS that `make layout` writes (`make pictures`).

## Setting up

Two commands do all the set-up on a machine of this kind (ngspice 45 with XSPICE, Icarus Verilog, Magic, KLayout, Yosys with read_slang, OpenROAD with its flow scripts under $FLOW_HOME, and the SKY130 PDK under $PDK_ROOT):

```
make          # builds the calibration logic, draws and extracts the core, and runs the rx bench at typical
make test     # tool tests, merge tests, gate netlist, signoff run on every configuration, model parameters, logic benches, signoff/pending
```

`.ci/run` installs the Debian packages that the tests use (make, tcl, tcllib, patch and gnuplot-nox, whose gnuplot the datasheet plot tests call), checks that every other tool is on the path, and calls `make test`, which ends with the number of test suites that passed.

`make layout` draws the three cells into build/layout, `make extract` extracts and merges them into build/pex, and `make pictures` redraws the layout pictures in doc/. `make gates` writes popmix_cal as XSPICE gates to build/gates/popmix_cal.spice for the chain bench, and `make test-gates` tests the converter, proves the netlist equal to the RTL and compares it in ngspice with Icarus. `make flow` takes popmix_cal through the stock OpenROAD flow into build/flow, and `make test-logic` runs the logic benches on the RTL and on the routed netlist with the kit's cell models. `make model-args` regenerates model/popmix_model_tt.args and model/popmix_model_ss_hot.args, the model's parameters that the logic bench uses, from the model bench at each corner, and `make check-model-args` (part of `make test`) fails when either no longer matches the model bench of the last signoff run. `make model-records` writes doc/model_records.rst, the records too long for CI (a two-tone sweep from -45 to -10 dBm, a 200 us spectrum and calibration against 241 offsets from -12 to 12 mV), on the model with its typical parameters, failures included. `make datasheet-plots LABEL="..."` redraws the datasheet's plots from a whole run in build/signoff/popmix. `make linearity` runs the transistor sweeps that are too long for CI at tt and ss_hot, the in-band compression (rx at eight tone levels), the two-tone IIP3 at three levels (two_tone) and the wanted tone's gain against a blocker 20 and 50 MHz above the LO from -20 to 0 dBm (blocker), and writes doc/linearity_records.rst, failures included. It takes about four hours of CPU.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs and does not contain. `signoff run signoff/popmix.toml` simulates every bench of signoff/popmix.toml at the corners of the locked limits in signoff/popmix.limits.toml (tt, ss_cold, ss_hot, ff_cold) and with fixed-seed mismatch where a row asks for samples, judges each figure against its row, checks the merged extraction of each drawn cell against its schematic and its layout's capacitance, and plants the faults of tests/faults/. signoff/popmix_switch_quad.toml, signoff/popmix_lo_final.toml and signoff/popmix_ota.toml judge the drawn blocks (DRC, LVS, extraction and one row each). The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of unmet rows and of parts not built yet, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and cells/popmix.spice, the top level with estimated wire loads of the blocks not drawn |
| layout/ | one Magic script per drawn cell (popmix_switch_quad, popmix_lo_final, popmix_ota) and common.tcl, the few procedures two of them share |
| rtl/ | popmix_cal.sv, the calibration search with the DAC refresh and the comparator strobe |
| model/ | popmix_model.sv (the real-number model), popmix_model_bench.sv (its gain, two-tone and calibration runs), popmix_model_tt.args and popmix_model_ss_hot.args (parameters at tt and ss_hot for the logic bench, generated by `make model-args`) |
| flow/ | config.mk and popmix_cal.sdc for the stock OpenROAD flow |
| benches/ | ngspice decks, one per bench, and their includes (receiver_sources.inc, settle.inc, loop_gain.inc). model_mixer.sp, model_baseband.sp and model_two_tone.sp are the model's block runs |
| tools/ | tone.tcl (phasors of the RF and IF tones from a transient), the command benches trim.tcl, trim_sweep.tcl, model.tcl, logic.tcl and flow.tcl with command_bench.tcl and model_parameters.tcl (what two or more share), gates_synth.tcl, gates.tcl and gates_equiv.tcl (popmix_cal as XSPICE gates and its proof against the RTL), check_model_args.tcl (committed model parameters against a fresh run), extract.tcl and merge.tcl (the extraction of the drawn cells), layout_png.py (layout pictures), datasheet_plots.tcl, model_records.tcl and linearity.tcl (the sweeps of `make linearity`) |
| tests/ | tone.test, trim.test, trim_sweep.test, check_model_args.test, gates.test, datasheet_plots.test and merge.test (tcltest), popmix_logic_tb.sv and popmix_cal_reset_tb.sv (Icarus), gates_sim.sp, gates_sim_tb.sv and gates_sim.tcl (the gate netlist in ngspice against Icarus), cases/ (inputs written for the tests), faults/ (planted faults) |
| signoff/ | popmix.toml, the three drawn blocks' configurations, the locked limits and the pending list |
| doc/ | datasheet.rst with its plots, model_records.rst and linearity_records.rst (generated), design_review.rst, error_budget.rst, notes.rst and the layout pictures |

## Benches

Every bench is a plain ngspice deck in benches/ except trim, trim_sweep, model, logic and flow, which are command benches in tools/. Each deck ends with ngspice's `rusage all`, and the table gives the mean transient time points and the mean analysis time of a run as ngspice reports them in the CI run named above, with one thread a run (signoff's start-up file for ngspice sets it) and up to eight runs sharing the machine. The same decks have taken up to 1.7 times as long a run from one hour to the next on this machine, while the time points do not change, so the time points are the figure to compare.

| Bench | Prints | Runs in CI | Time points a run | Analysis a run |
|---|---|---|---|---|
| rx | gain_db, s11_db, power_mw (tone extracted by tools/tone.tcl over 0.3 to 1.3 us, the comparator strobe stopped) | 12 | 68,998 | 96 s |
| chain | from a supply ramp, with popmix_cal as synthesised XSPICE gates at the usual truncation tolerance: gain_db (only after a finished, unsaturated calibration that leaves the output within 40 mV), cal_us, code, code_error_lsb, step_ua, strobe_peak_v, cm_ripple_mv | 5 | 222,358 | 329 s |
| trim | residual_mv, before_mv, injected_mv, code, code_error_lsb, noise_gain, step_mv, cmp_offset_mv, cmp_delay_ns, settle_tau_ns, model_tau_ns, model_error_mv (two transients and a comparator search on transistors, each 200 ns segment settled by extrapolation from three averages, the block decks of the model at the same corner and sample, the search by popmix_cal on the model without its third-order term) | 32 | 48,471 | 60 s |
| trim_sweep | residual_worst_mv, saturated_runs, cal_time_us (block decks, DAC and comparator at the corner, 13 searches on the model from -6 to 6 mV) | 4, and 4 for a fault | 99,942 | 25 s |
| model | gain_error_db, cal_time_us, iip3_dbm, iip3_transistor_dbm, iip3_error_db and the model's parameters with the deck behind each (block decks with the on-state two-tone on transistors, one rx run for the transistor gain, the model in Icarus) | 4 | 175,954 | 158 s |
| blocker | gain_loss_db, wanted_mv, bb_blocker_mv, out_peak_v, out_low_v, out_high_v (the same 1 us window without and with the blocker) | 4 | 68,824 for both transients | 97 s |
| two_tone | fundamental_mv, im3_mv, iip3_dbm (tones 1.0 and 1.2 MHz above the LO, one 5 us period at 50 ps steps) | none, run by `make linearity` | | |
| logic | failures, unknown_outputs, cal_time_us (popmix_logic_tb around the model with the tt and ss_hot parameters, popmix_cal_reset_tb) | 1, and 1 for a fault | | 48 s of Icarus |
| flow | route_violations, drc_errors, setup_slack_ns, hold_slack_ns (stock flow to 6_final.odb, Magic's DRC of 6_final.gds, then OpenSTA at slow and fast) | 1 | | 133 s of wall time |
| brownout | dac_error_ua, vout_shift_mv | 4 | 3,367 | 5.3 s |
| startup, startup_slow, startup_high | settle_ns | 4 each, and 4 for a fault | 3,511, 14,017, 3,050 | 3.7 s, 16 s, 4.6 s |
| polarity | polarity_errors | 4, and 4 for a fault | 6,224 | 11 s |
| baseband, loop, loop_static, noise | bw_mhz; dm_pm_deg, cm_pm_deg; nf_dsb_db (an estimate) | 4 each | ac and noise | 0.8 s, 2.2 s, 1.7 s, 1.2 s |
| quad_ron, lo_final, ota_loop | rsw_ohm; cross_v and edge_ps; cm_pm_deg and dm_pm_deg (the drawn blocks' configurations, the first two with wire resistance) | 4 each | dc, 11,556, ac | 0.1 s, 19 s, 0.6 s |
| lo, comparator, dac | characterisation figures of the LO path, comparator and DAC (dac also each bit's current) | lo none, run by `signoff sim`; comparator and dac inside every model and trim_sweep run | | seconds |
| rx_capacitive | s11_db of the LO path and quad into C_BB alone, for doc/error_budget.rst | none, run by `make budget` | | 30 s (schematic, measured before the core was drawn) |

The whole `.ci/run` on a clean clone took 21.6 minutes of wall time on 8 cores and 125.0 minutes of user CPU, within the project's budget of 40 minutes of wall time and 150 minutes of CPU. The rows' own runs account for about 101 minutes of ngspice analysis: trim 32, chain 27, rx 19, model 11, blocker 7, trim_sweep 2 and the rest 3. The run before it (commit 3b2cb52) took 156 minutes, because trim and trim_sweep ran the model's on-state two-tone in every sample; their searches now run the model without its third-order term. The design notes (CI time) record each step.

The three drawn cells are simulated from the project's own extraction because signoff's extraction has one device per finger: 1,440 devices for the OTA alone. 200 ns of the rx deck at tt took 245 s of CPU with the three cells written out that way, 13.4 s with the merged extraction (an earlier one, before the OTA's resistor segments and MIM units were merged as well) and 10.8 s on the schematic. An earlier trial with the three cells one device per finger and no wiring capacitance did not finish an rx run within signoff's 30 minutes (1,775 s of CPU). A whole rx run at tt and 928 MHz took 102 s of CPU on the schematic and 106 s on the merged extraction, each run alone with one thread, when the core was first drawn.
