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

RESULTS_TABLE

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

BENCH_TABLE
