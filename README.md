# popmix

popmix is the receive front end of a 902 to 928 MHz ISM radio on SKY130. A 50 ohm differential antenna port drives a double-balanced passive mixer of four nfet_01v8 switches directly, with no LNA. The switches commutate the RF current into a transimpedance baseband, a fully differential two-stage Miller OTA with resistive feedback, which makes the conversion gain. At start-up a successive-approximation search (popmix_cal) drives a 6-bit push-pull current trim DAC at the OTA input until a StrongARM comparator on the baseband output flips, which cancels the DC offset with the LO running.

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

Every figure below comes from one whole `signoff run signoff/popmix.toml` on a clean clone (the run behind `.ci/run`), on the schematic netlists with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the real-number model does not exist yet. The worst value over the corners tt, ss_cold, ss_hot and ff_cold (and over the three LO frequencies and the mismatch samples, where a row has them) is given with the place where it occurred.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| conversion gain, port to differential output at 1 MHz IF | at least 20 dB | 25.5 dB (29.6 best) | ss_hot, 928 MHz | met |
| S11 at the RF tone, LO running | at most -8 dB | -12.3 dB (-21.6 best) | ss_hot, 928 MHz | met |
| power with the LO running | at most 12 mW | 10.6 mW | tt, 928 MHz | met |
| baseband -3 dB bandwidth | at least 2 MHz | 2.46 MHz | ss_hot | met |
| OTA differential loop phase margin | at least 55 deg | 110 deg | ff_cold | met |
| OTA common-mode loop phase margin | at least 55 deg | 63.9 deg | ff_cold | met |
| DSB noise figure, an estimate | at most 9 dB | 8.36 dB | ss_hot | met |
| DSB noise figure at tt, an estimate (stretch) | at most 6 dB | 7.10 dB | tt | missed, gates nothing |
| start-up settling | at most 2000 ns | 33 ns | ss_hot | met |
| residual offset after trim, at the OTA input | at most 2 mV | 0.64 mV | ss_cold, sample 5 | met, 8 samples a corner |
| offset before trim, at the OTA input | printed | 0.03 to 0.63 mV | 32 samples | printed |
| whole receiver calibrates, then converts (function_typical) | at least 20 dB | 27.2 dB | tt | met |
| whole receiver calibrates, then converts (function) | at least 20 dB | 25.5 dB | ss_hot | met |
| calibration time, model and logic bench | at most 5 us | not built | | pending |
| model agreement, IIP3 on the model | | not built | | pending |
| logic bench, reset test, flow routing and slack | | not built | | pending |

Rows of the project's own, from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| differential loop phase margin, LO stopped, 100 pF port coupling | at least 55 deg | 74.5 deg | ff_cold |
| common-mode loop phase margin, LO stopped, 100 pF port coupling | at least 55 deg | 63.4 deg | ff_cold |
| settling after a brown-out at 1.1 V | at most 2000 ns | 0.6 ns | ss_hot |
| settling from inputs and outputs held at vdd | at most 2000 ns | 451 ns | ss_hot |
| calibrated code against 40 uA injected at the OTA inputs | within 1.5 codes | 1 code | every corner |
| the same with the other sign, and its conversion gain | within 1.5 codes, at least 20 dB | 0 codes, 27.2 dB | tt |

In the chain bench the calibration finished 1.93 us after cal_en at every corner, with cal_sat low. The planted faults (tests/faults/) are a comparator with its inputs swapped at the top level, which must fail function_typical, and a CMFB with its sense polarity reversed, which must fail startup. What is not built yet, and the stretch goals that are missed, are listed in signoff/pending.

## Setting up

Two commands do all the set-up on a machine of this kind (ngspice 45 with d_cosim, Icarus Verilog and the SKY130 PDK under $PDK_ROOT):

```
make          # builds the calibration logic and runs the rx bench at typical
make test     # tone-extraction tests, logic testbench, then signoff run on every configuration, then signoff/pending
```

`.ci/run` installs the Debian packages it uses (make, tcl, tcllib, patch) and calls `make test`.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs and does not contain. `signoff run signoff/popmix.toml` simulates every bench of signoff/popmix.toml at the corners of the locked limits in signoff/popmix.limits.toml (tt, ss_cold, ss_hot, ff_cold) and with fixed-seed mismatch where a row asks for samples, judges each figure against its row, and plants the faults of tests/faults/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of unmet rows and of parts not built yet, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and cells/popmix.spice, the top level with estimated wire loads |
| rtl/ | popmix_cal.sv, the calibration search |
| benches/ | ngspice decks, one per bench, and trim_path.sv, the trim path model used by the trim bench |
| tools/ | tone.tcl (phasors of the RF and IF tones from a transient) and trim.tcl (the trim command bench) |
| tests/ | tone.test (tcltest), popmix_cal_tb.sv (Icarus), cases/ (inputs written for the tests), faults/ (planted faults) |
| signoff/ | popmix.toml, the locked limits and the pending list |
| doc/ | design_review.rst, error_budget.rst, notes.rst |

## Benches

Every bench is a plain ngspice deck in benches/ except trim, which is a command bench (tools/trim.tcl). The CPU time is the user time of one run on this machine, from `signoff sim` runs at one corner.

| Bench | Prints | Runs in CI | CPU per run |
|---|---|---|---|
| rx | gain_db, s11_db, power_mw (tone extracted by tools/tone.tcl over 0.5 to 1.5 us) | 12 | 2.8 min |
| chain | gain_db (only after a finished, unsaturated calibration that leaves the output within 40 mV), cal_us, code, code_error_lsb | 5, and 1 for a fault | 12 to 15 min |
| trim | residual_mv, before_mv, injected_mv, code, code_error_lsb | 32 | 2.7 to 3.8 min |
| baseband | bw_mhz | 4 | 3 s |
| loop, loop_static | dm_pm_deg, cm_pm_deg | 4 each | 3 to 5 s |
| noise | nf_dsb_db (an estimate) | 4 | 2 to 4 s |
| startup, startup_slow, startup_high | settle_ns | 4 each, and 4 for a fault | 7 s, 19 s, 6 s |
| lo, comparator, dac | characterisation figures of the LO path, comparator and DAC | none (no row uses them), run by `signoff sim` | 5 s, 23 s, 5 s |
| rx_capacitive | s11_db of the LO path and quad into C_BB alone, for doc/error_budget.rst | none, run by `make budget` | 30 s |

The whole `.ci/run` on a clean clone took 48 minutes of wall time on 8 cores (234 CPU minutes): 36 minutes for the rows and 12 minutes for the planted faults, most of it the chain runs, which start last. That is over the 30-minute aim and within the 120-minute limit. Its verdict was SIGNOFF OPEN: every built row met, both faults caught, and every failing item on the pending list.

