# popmix

popmix is the receive front end of a 902 to 928 MHz ISM radio on SKY130. A 50 ohm differential antenna port drives a double-balanced passive mixer of four nfet_01v8 switches directly, with no LNA. The switches commutate the RF current into a transimpedance baseband, a fully differential two-stage Miller OTA with resistive feedback, which makes the conversion gain. At start-up a successive-approximation search (popmix_cal) drives a 6-bit push-pull current trim DAC at the OTA input until a StrongARM comparator on the baseband output flips, which cancels the DC offset with the LO running. The switch quad, the final LO inverters and the OTA are drawn, and every bench simulates them from their extracted layout.

```
 lo_in_p/n --> lo_chain --> lo_final --> lop, lon (switch gates)
                                               |
 rfp, rfn --------------------------------> switch_quad --> bbp, bbn --+-- C_BB to vss
                                                                        |
                          trim_dac (push-pull current) -----------------+--> ota (+CMFB) --> outp, outn
                               ^                                        |      Rf || Cf        |
                               | trim[5:0]                              +-------/\/\-----------+
 clk 20 MHz --> popmix_cal (SAR) <-- cmp <-- comparator <-----------------------------------+
                               | cal_done, cal_sat   bias: 50 uA from the bench, vcm 0.5 V
```

## Results

Every figure below comes from the whole `.ci/run` on a clean clone of commit 1b276ca (22 minutes of wall time, 130 minutes of user CPU on 8 cores). In those runs the switch quad, the final LO inverters and the OTA are the project's own extraction of their layout (Magic's capacitance extraction with parallel fingers merged, which signoff matches against the schematic and against Magic's wiring capacitance), and the LO chain, baseband passives, trim DAC, comparator and bias are schematic netlists with estimated wire loads. signoff's report calls such a mixed netlist "schematic", because five of its blocks are. The worst value over the corners tt, ss_cold, ss_hot and ff_cold (and over the three LO frequencies and the mismatch samples, where a row has them) is given with the place where it occurred.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| conversion gain, port to differential output at 1 MHz IF | at least 20 dB | 25.75 dB (30.42 best) | ss_hot, 928 MHz | met, extracted core |
| S11 at the RF tone, LO running | at most -8 dB | -12.50 dB (-22.27 best) | ss_hot, 928 MHz | met, extracted core |
| power with the LO running | at most 12 mW | 10.52 mW | tt, 928 MHz | met, extracted core |
| baseband -3 dB bandwidth | at least 2 MHz | 2.245 MHz | ss_hot | met, extracted core |
| OTA differential loop phase margin | at least 55 deg | 85.1 deg | ss_cold | met, extracted core |
| OTA common-mode loop phase margin | at least 55 deg | 72.5 deg | ff_cold | met, extracted core |
| DSB noise figure, an estimate | at most 9 dB | 8.36 dB | ss_hot | met, extracted core |
| DSB noise figure at tt, an estimate (stretch) | at most 6 dB | 7.07 dB | tt | missed, gates nothing |
| start-up settling, trim DAC included | at most 2000 ns | 738 ns | ss_cold | met, extracted core |
| residual offset after trim, at the OTA input | at most 2 mV | 0.53 mV | tt, sample 6 | met, 8 samples a corner |
| offset before trim, at the OTA input, zero trim current | printed | 0.004 to 0.434 mV | 32 samples | printed |
| whole receiver from a supply ramp, calibrates, then converts (function_typical) | at least 20 dB | 27.69 dB | tt | met, extracted core |
| the same at every corner (function) | at least 20 dB | 25.76 dB | ss_hot | met, extracted core |
| calibration time, model and logic bench | at most 5 us | not built | | pending |
| model agreement, IIP3 on the model | | not built | | pending |
| logic bench, reset test, flow routing and slack | | not built | | pending |

Rows of the project's own, from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| differential loop phase margin, LO stopped, 100 pF port coupling | at least 55 deg | 74.7 deg | ff_cold |
| common-mode loop phase margin, LO stopped, 100 pF port coupling | at least 55 deg | 71.7 deg | ff_cold |
| settling after a supply that stalls at 1.1 V for 20 us (OTA alone) | at most 2000 ns | 0 ns | every corner |
| settling from inputs and outputs held at vdd (OTA alone) | at most 2000 ns | 511 ns | ss_hot |
| calibrated code against 40 uA injected at the OTA inputs | within 1.5 codes | 0.99 codes | ff_cold |
| the same with the other sign, and its conversion gain | within 1.5 codes, at least 20 dB | 0.07 codes, 27.69 dB | tt |
| comparator decisions of the wrong sign, whole receiver | none | 0 | every corner |

Each drawn block has a configuration of its own (kind analog, the same four corners), with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and one row on the block alone:

| Block | Area | Row | Limit | Worst figure |
|---|---|---|---|---|
| popmix_switch_quad | 373 um2, 135.8 fF of wiring | on-resistance of the worst switch | at most 35 ohm | 30.9 ohm at ss_hot (11.5 at ff_cold) |
| popmix_lo_final | 278 um2, 84.5 fF of wiring | crossing voltage of lop and lon at 928 MHz | at most 1.0 V | 0.959 V at tt (0.667 at ss_cold) |
| popmix_ota | 78,286 um2, 12.4 pF of wiring | common-mode loop margin with a fixed feedback network | at least 65 deg | 71.9 deg at ff_cold (81.6 best) |

In the chain bench cal_en came 2 us after a 1 us supply ramp, and the calibration finished 1.93 us after it at every corner, with cal_sat low. The planted faults (tests/faults/) are a comparator with its inputs swapped at the top level, which must fail comparator_polarity; a CMFB with its sense polarity reversed in the OTA's schematic and drawing alike, which must fail startup; and a half of one quad switch strapped to the wrong LO phase, which must fail LVS. The run caught all three. What is not built yet, and the stretch goals that are missed, are listed in signoff/pending. Wire and contact resistance are not extracted, and the design notes record what a trial with them showed.

![switch quad](doc/popmix_switch_quad.png)
![final LO inverters](doc/popmix_lo_final.png)
![OTA](doc/popmix_ota.png)

The pictures are drawn by tools/layout_png.py from the GDS that `make layout` writes (`make pictures`).

## Setting up

Two commands do all the set-up on a machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, Magic and the SKY130 PDK under $PDK_ROOT):

```
make          # builds the calibration logic, draws and extracts the core, and runs the rx bench at typical
make test     # tone-extraction and merge tests, logic testbench, signoff run on every configuration, signoff/pending
```

`make layout` draws the three cells into build/layout, `make extract` extracts and merges them into build/pex, and `make pictures` redraws the PNG files in doc/. `.ci/run` installs the Debian packages it uses (make, tcl, tcllib, patch) and calls `make test`, which ends with the number of test suites that passed.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs and does not contain. `signoff run signoff/popmix.toml` simulates every bench of signoff/popmix.toml at the corners of the locked limits in signoff/popmix.limits.toml (tt, ss_cold, ss_hot, ff_cold) and with fixed-seed mismatch where a row asks for samples, judges each figure against its row, checks the merged extraction of each drawn cell against its schematic and its layout's capacitance, and plants the faults of tests/faults/. signoff/popmix_switch_quad.toml, signoff/popmix_lo_final.toml and signoff/popmix_ota.toml judge the drawn blocks (DRC, LVS, extraction and one row each). The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of unmet rows and of parts not built yet, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and cells/popmix.spice, the top level with estimated wire loads of the blocks not drawn |
| layout/ | one Magic script per drawn cell (popmix_switch_quad, popmix_lo_final, popmix_ota) and common.tcl, the few procedures two of them share |
| rtl/ | popmix_cal.sv, the calibration search |
| benches/ | ngspice decks, one per bench, their includes (receiver_sources.inc, settle.inc, loop_gain.inc), and trim_path.sv, the trim path model used by the trim bench |
| tools/ | tone.tcl (phasors of the RF and IF tones from a transient), trim.tcl (the trim command bench), extract.tcl and merge.tcl (the extraction of the drawn cells), layout_png.py (layout pictures) |
| tests/ | tone.test and merge.test (tcltest), popmix_cal_tb.sv (Icarus), cases/ (inputs written for the tests), faults/ (planted faults) |
| signoff/ | popmix.toml, the three drawn blocks' configurations, the locked limits and the pending list |
| doc/ | design_review.rst, error_budget.rst, notes.rst and the layout pictures |

## Benches

Every bench is a plain ngspice deck in benches/ except trim, which is a command bench (tools/trim.tcl). The CPU time is the user time of one run at tt with one thread on the extracted core, from the decks of the CI run named above (trim: the mean of its 32 samples, from the run's own timing file).

| Bench | Prints | Runs in CI | CPU per run |
|---|---|---|---|
| rx | gain_db, s11_db, power_mw (tone extracted by tools/tone.tcl over 0.5 to 1.5 us) | 12 | 103 s |
| chain | from a supply ramp: gain_db (only after a finished, unsaturated calibration that leaves the output within 40 mV), cal_us, code, code_error_lsb, step_ua | 5 | 467 s |
| trim | residual_mv, before_mv, injected_mv, code, code_error_lsb | 32 | 99 s |
| baseband | bw_mhz | 4 | 1 s |
| loop, loop_static | dm_pm_deg, cm_pm_deg, the smaller margin of the first and last crossing | 4 each | 2 s |
| noise | nf_dsb_db (an estimate) | 4 | 1 s |
| startup, startup_slow, startup_high | settle_ns | 4 each, and 4 for a fault | 5 s, 15 s, 4 s |
| polarity | polarity_errors | 4, and 4 for a fault | 10 s |
| quad_ron, lo_final, ota_loop | rsw_ohm; cross_v and edge_ps; cm_pm_deg and dm_pm_deg (the drawn blocks' configurations) | 4 each | seconds |
| lo, comparator, dac | characterisation figures of the LO path, comparator and DAC | none (no row uses them), run by `signoff sim` | 5 s, 23 s, 5 s (schematic, measured before the core was drawn) |
| rx_capacitive | s11_db of the LO path and quad into C_BB alone, for doc/error_budget.rst | none, run by `make budget` | 30 s (schematic, measured before the core was drawn) |

The whole `.ci/run` on a clean clone took 22 minutes of wall time on 8 cores and 130 minutes of user CPU (2 hours 10 minutes), within the 200-minute budget that lets a 2-core machine finish within the 120-minute limit. The planted faults took 38 s of the receiver's run, because the comparator fault now runs on the polarity bench.

The three drawn cells are simulated from the project's own extraction because signoff's extraction has one device per finger: 1,440 devices for the OTA alone. 200 ns of the rx deck at tt took 245 s of CPU with the three cells written out that way, 13.4 s with the merged extraction (an earlier one, before the OTA's resistor segments and MIM units were merged as well) and 10.8 s on the schematic. An earlier trial with the three cells one device per finger and no wiring capacitance did not finish an rx run within signoff's 30 minutes (1,775 s of CPU). A whole rx run at tt and 928 MHz took 102 s of CPU on the schematic and 106 s on the merged extraction, each run alone with one thread.
