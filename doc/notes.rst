Design notes
============

Each design failure met while building popmix is kept here with its cause and its fix, grouped by block.

Switch quad
-----------

Switch width
~~~~~~~~~~~~

The first cut of 50 um gave Rsw = 27.6 ohm at tt (dc sweep at vgs 1.3 V, body at 0), 25% above the first-cut target of 22 ohm in the architecture, because the threshold with 0.5 V of body bias sits higher than that target assumed at this length. That costs about 0.3 in F at tt. Widened to 64 um: 21.6 ohm at tt, 32.3 at ss_hot, 25.1 at ss_cold and 11.9 at ff_cold.

Drawn quad
~~~~~~~~~~

With the same order of metal2 tracks in both rows of the common-centroid quad, rfn to bbp coupled 17.7 fF against 12.7 fF for rfp to bbn, so the two LO phases saw different feedthrough. The baseband pair of the second row is now swapped, which makes both pairs 12.7 and 15.3 fF. A 0.575 um via1 box on a column holds one cut and a 0.6 um via2 box holds one cut (two need 0.68 um). The boxes were enlarged to two and four cuts, which took Rsw with resistance extracted from 31.6 to 28.5 ohm at tt.

Baseband, OTA and bias
----------------------

Outputs held at vdd with fixed first-stage loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first OTA most of each first-stage load was a fixed NMOS mirror, and the operating point of the baseband bench settled with both outputs at 1.78 V, the input pair off and the second stage off. The fixed loads keep the first-stage outputs low once the inputs follow the outputs up, and a pull-up gated by the output common mode only moved the equilibrium to 1.65 V. Every first-stage load is now under common-mode control, and the pull-up devices (xm15, xm16) are kept.

Outputs held at vdd at ss_cold without the start-up devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With all loads under common-mode control and xm15 and xm16 removed, startup_high recovered at tt, ss_hot and ff_cold, but at ss_cold both outputs stayed at vdd for the whole 6 us with no tail current. Leakage of the input pair alone does not lift the first-stage outputs at -40 C. With the start-up devices the same run settles in 250 to 450 ns over the corners.

Phase margin with the LO stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the LO static and the 100 pF port coupling the differential feedback factor is one at low frequency, and without feedback capacitors loop_static gave 43 to 50 deg over the corners. A 9.7 pF capacitor across each Rf raises this to 74 to 94 deg. The baseband bandwidth drops from 3.6 MHz to 3.1 MHz at tt and from 2.9 MHz to 2.5 MHz at ss_hot.

Noise of the first-stage loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first noise run gave 17.6 dB at tt, because the first-stage NMOS loads (1.5 um by 0.5 um units) made 68 nV/rtHz of flicker noise each at the output at 1 MHz. The loads are now 8 um by 2 um units with 155 ohm source degeneration, and the input pair is 4800 um by 0.6 um, which gives 7.1 dB at tt and 8.4 dB at ss_hot. More degeneration (200 ohm) gained 0.1 dB but left the output common mode 9.7 mV low at ss_hot.

Output common mode off by more than 5 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot the output common mode sat 6 to 9 mV below vcm, so startup printed no value. The sense pair was in triode under a load mirror gate near 1.0 V, and the two PMOS tails differed by 1.3% through their drain voltages. The loads are now nfet_01v8_lvt, each mirror diode has a drain resistor that holds its drain near the load drains, and the common-mode tail is 1.25% wider than the unit, which keeps the error below 1.3 mV at every corner.

Common-mode phase margin
~~~~~~~~~~~~~~~~~~~~~~~~

The common-mode loop had 56 deg at ff_cold, limited by a pole near 17 MHz from the sense pair gate against the 10 kohm sense network. The capacitors across the sense resistors went from 0.3 pF to 1 pF.

Open-loop gain
~~~~~~~~~~~~~~

The OTA gave about 42 dB of open-loop gain against the first-cut target of 60 dB, because the input pair at 0.4 V drain-source voltage has 1 mS of output conductance. A cascode on each pair drain with its gate at vcm raises the gain to 53 dB at ss_hot and 57 to 61 dB at the other corners, and the pair keeps at least 0.18 V.

Source resistor temperature in the noise bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With temp=16.85 on the source resistors, .noise gave them the noise of 317 K, because ngspice 45 reads a resistor instance temperature relative to tnom (27 C). The bench uses temp=-10.15 and prints a figure only when the source noise equals 4 k T0 Ra G^2 within 1%.

Output common mode under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 8 mismatch samples at tt, one sample left the output common mode 6.4 mV from vcm, so startup printed no value for it. The sense pair (80 um by 0.5 um) was the main cause, because the lvt PMOS threshold spread is 10.9 mV um. With 160 um by 1 um sense devices all 8 samples settle, the worst at 3.8 mV.

Common-mode loop read at the wrong node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench first injected the common-mode test current at the load mirror gate (cmd), and read 4 to 5 deg more margin than a large-L, large-C break at the same gates, because the large loads couple the first-stage outputs back into cmd. The injection now sits at the sense pair gate (cms), where it agrees with a break within 1 deg (68 and 67 deg at tt, 65 and 65 deg at ff_cold).

Resistor widths that the generators can't draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first OTA used res_high_po at w 1 um, which no Magic generator draws (the kit's widths are 0.35, 0.69, 1.41, 2.85 and 5.73 um). The degeneration, sense and diode-drain resistors are now w 1.41 um with lengths that keep their values at tt within 0.1% (8.9, 85.05 and 4.67 um).

Common-mode margin at the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.71 V, 85 C with low passives the common-mode loop kept 55.9 deg with the LO stopped, on the schematic. The loop crosses near 15 MHz, and a pole near 17 MHz at cmd (the 120 load gates against the diode's 1/gm plus its 1.1 kohm degeneration) takes about 40 deg there. Each attempt was run by loop_static at that crossing:

1. Sense capacitors from 1 pF to 1.85 pF (30 by 30 um): 58.7 deg. Kept.
2. A resistor between two halves of the common-mode tail, which divides the sense pair's gm: 65.2 deg with 1.7 kohm and 69.2 deg with 3.4 kohm, but the output common mode then sat up to 5.5 and 9.0 mV from vcm in 8 mismatch samples at ss_hot against 3.3 mV before, because every current ratio error reaches the output divided by the lower gm. Dropped.
3. Sense devices of the same area at l 2 um: 59.7 deg, because the pair moves toward strong inversion only slowly. Dropped.
4. The nulling resistor from 1.4 to 2 um long (about 300 to 420 ohm), which moves the Miller zero to about 15 MHz: 65.5 deg. A longer one (3 um) gave 75 deg but lifted the LO-static differential loop gain back above 0 dB near 300 MHz with 48 deg at that crossing at ff, 1.89 V, -40 C. Kept at 2 um.

A lower common-mode gain would have been simplest, but the common-mode accuracy would have gone with it, and more current in the common-mode path costs power that the power row no longer has.

A second crossing of the loop gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the nulling resistor at 2 um the differential loop gain with the LO stopped rises back above 0 dB between about 100 and 250 MHz at the cold corners (up to 1.5 dB at ss, 1.89 V, -40 C) and crosses again near 250 MHz with about 75 deg. The loop benches took the margin at the first crossing only, so they are now one include (benches/loop_gain.inc) that takes the smaller margin of the first and the last falling crossing.

Drawn OTA
~~~~~~~~~

The layout script met these failures, each mended in it: a loop variable named like the top cell sent the GDS to a file named 161.4; the generator's gate pads at l 0.35 um are 0.31 by 0.23 um, under metal1's minimum area, so both pad rows of the cascodes are strapped; a metal2 stub began beyond its via1 (met2.5); Magic's full rules want a tap within 15 um of every diffusion (1,088 LU.2 and LU.3 markers), so tap stripes in local interconnect cross the channels under the gate lines and some channels were widened; a via helper grew its cut when given corners right to left; a sign error placed the vss plate under the degeneration resistors at the wrong end; a via stack centred off the 5 nm grid left a sliver; and the metal1 ends of the cascode well taps crossed the cascode gate bar and shorted vcm to c1p and c1n in LVS, so those ends are local interconnect only. xm5 was 40.5 um in 4 fingers, 10.125 um each, off the grid, so the schematic now gives 40.52 um.

Magic's extraction adds 1.49 pF from each output to its Miller top-plate node, metal4 over metal3 across the whole MIM area, which the MIM plate shields in silicon. That adds about 4.5% to Cc in every extracted simulation. The OTA's own row reads 71.7 deg at tt without those two capacitors and 72.7 deg with them, so they are kept, as a slightly pessimistic load.

Power with the drawn LO path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the quad and the final inverters extracted the LO path drew 2.60 mW at 915 MHz against 2.31 mW on the schematic, and with the larger trim DAC references below the receiver drew 11.02 mW at tt and 928 MHz, within 10% of the 12 mW limit. Three changes bring it to 10.52 mW: the OTA's bias from 50 to 48 uA (every OTA current scales with it, so its ratios hold), the trim DAC references from 32 to 16 units, and the LO chain's cross-coupled inverters from 1/2.5 um to 0.5/1.25 um (0.05 mW, duty and skew unchanged). The lower bias left 2.205 MHz of bandwidth at ss_hot, within 10% of the 2 MHz limit, so the feedback capacitors went from 9.7 pF to 8.5 pF (29 by 29 um units), which gives 2.245 MHz and leaves the LO-static differential margin at 74.7 deg or more at the four corners.

LO path, trim DAC and comparator
--------------------------------

LO final stage edges
~~~~~~~~~~~~~~~~~~~~
The first final inverters (16 um n, 32 um p) gave 84 ps rising edges into the quad gates at tt against 60 ps. Each phase carries two 64 um switch gates and the wire, about 160 fF, so the final stage was widened to 24/64 um with a 6/16 um phase driver, which gives 59 ps.

Drawn final inverters
~~~~~~~~~~~~~~~~~~~~~

The final inverters sit to the left of the quad with lop and lon leaving at the heights of the quad's LO buses, so both phases have the same length and width. The drawing met no DRC or LVS failure. Magic's box command echoes every box into the log, about 1,600 lines, so the scripts set boxes in internal units with ``box values``.

Trim DAC at power-up
~~~~~~~~~~~~~~~~~~~~

The gate filters (200 kohm into about 10 pF) settle with a 2 us time constant, so after a supply ramp the DAC currents took about 11 us to come within 5% and calibration started earlier would choose a wrong code. A power-on delay now closes a switch across each filter resistor until a quarter-unit current from the bias has charged a 14 by 14 um gate to the threshold of an inverter, 0.8 to 1.1 us after a 1 us ramp at the four corners. Three attempts preceded it:

1. A long pfet charging the delay capacitor released the bypass 0.2 to 0.8 us after the ramp depending on the corner, and the gates were not settled at the release. The charge now comes from the bias.
2. With 8-unit references the filter capacitors slew at 12.8 uA, and the n-side gate was still 77 to 140 mV from its reference at the release. 32-unit references fixed the slew, and 16 units (after the power change above) still settle within the delay.
3. An nfet alone across the n-side filter hardly conducts at ss_cold, where the gate sits near 0.9 V, and the sink total was still 27 uA off 0.1 us after the ramp. Both switches are transmission gates.

The delay does not run again after a brown-out, because its capacitor is discharged only through a drain junction. startup_slow (a supply that stalls at 1.1 V for 20 us) and startup_high (inputs and outputs held at vdd) therefore judge the OTA alone. In startup_slow the DAC's source and sink totals were still 12 and 28 uA from their final values 6 us after the final ramp at tt, and in startup_high 3 and 6 uA after 6 us, so a calibration started 2 us after such an event would have chosen its code with the DAC off. The refresh below mends that.

Trim DAC switch length
~~~~~~~~~~~~~~~~~~~~~~
The first DAC netlist used pfet_01v8_lvt steering switches at l 0.15 um and ngspice found no model for them. The lvt PMOS bins of the PDK start at l 0.35 um, so the switches use that length.

Comparator offset search step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 100 ps maximum time step the offset search reported 3.8 mV on a comparator without mismatch. The truncation error during regeneration is not symmetric, so the bench limits the step to 20 ps, which brings the nominal offset under 0.01 mV.

Comparator offset from the latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first StrongARM (12/0.5 um lvt pair, pfet_01v8 latch devices, wide clocked tail) gave 6.7 mV sigma in 20 samples, and a larger pair made it worse. The pfet_01v8 latch devices conduct only once p and q approach 1 V, when the input pair is already near triode, so their mismatch reached the input almost undivided. With lvt latch PMOS and a starved tail (3/0.5 um) the pair gains about 7 before the latch fires, and 30 samples give 1.9 mV sigma.

Trim DAC after a brown-out
~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-on delay ran once, so a supply dip left the gate filters to recover on their own 2 us time constant. In the brownout bench (vdd at 1.0 V from 1.1 to 3.1 us, back at 3.2 us, code 8 held, LO static) the DAC's source and sink totals were still 50 to 65 uA from their operating point at 5.25 us, when a search may start (50.4 uA at tt, 59.8 at ss_cold, 64.6 at ff_cold), and a search started there lands about 10 codes off. popmix_cal now raises trim_refresh for the first clocks of every search, and a NAND in place of the delay's first inverter closes the bypass switches while it is high. The refresh length took two attempts:

1. 8 clocks (400 ns). The p-side gate line carries the filter capacitor and the gates of 96 source units, about 18 pF, against 0.13 mS of the reference diode, so the references settle with about 140 ns. At the first decision the sink total was still 2.83 uA off at tt, against half a unit (0.8 uA).
2. 16 clocks (800 ns). At the first decision, 400 ns after the release, the worst total is 0.107 uA off at tt, 0.211 at ss_cold, 0.188 at ss_hot and 0.142 at ff_cold (`signoff sim` of the brownout bench at each corner, schematic DAC). The calibration time grows from 2.95 to 3.35 us.

With trim_refresh held low, which leaves the bypass to the power-on delay alone as before, the same deck at tt reads 42.1 uA at the first decision (the sink total) and the output 51.5 mV from its operating point, so brownout_dac fails on the earlier design.

DAC bench integration ringing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first dac bench reported 0.62 LSB of INL at code 32 while every internal node of the DAC held still. The currents in the sources that hold bbp and bbn rang under the trapezoidal rule, so the bench now integrates with gear and averages each code over its second half.

DAC reference noise
~~~~~~~~~~~~~~~~~~~
At 1 MHz the first DAC added 1.4 times the noise current of the two 1 kohm feedback resistors at mid-code and 16 times at code 5, because the mirrors multiply the reference noise by up to 63/8. Each mirror gate line now has 200 kohm of res_high_po and about 10 pF (corner near 75 kHz), and the units are l 6 um at a higher overdrive, which brings the figures to 0.9 and 1.2 times. The filter slows the power-up, and the DAC currents settle about 5 us after the reference appears, with up to 25 uA of common-mode current on the way.

LO duty across corners
~~~~~~~~~~~~~~~~~~~~~~
With p/n ratios near 2 in every stage the lop duty at half supply fell to 47.9 % at ss_cold, where the pfet_01v8 devices lose more strength than the n devices. The first two stages now use p/n ratios of 2.5 to 2.7, which gives 48.8 % at ss_cold, 49.8 % at tt and 50.6 % at ss_hot. Mismatch moves the lop and lon crossing by about 0.05 V sigma, and one of 12 samples at ss_hot crossed at 1.08 V.

LO power
~~~~~~~~
The LO chain and final stage draw 2.35 mW at 928 MHz at tt against about 2.0 mW in the budget, of which the quad gates take 0.81 mW. A smaller final stage with a stronger driver saved 0.15 mW but gave 62 to 66 ps edges, so the 24/64 um final stage was kept.

Logic and measurement
---------------------

Unknown outputs reported on every clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the popmix_cal testbench counted an unknown output on every clock although every bit printed as 0 or 1. Icarus 13 returns true from ``$isunknown`` on a concatenation of known signals. The testbench now calls ``$isunknown`` once for each output.

Searches after the first one ended at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench waited for cal_done to rise, but cal_done stays high from the previous search until the new one clears it on the third clock edge. Every other sweep case read the old code. The testbench now waits past the synchronisation edges before it looks for cal_done.

No reset edge at time zero under d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ngspice the trim outputs stayed at code 0 until the first rising clock edge although rst_n was low from time zero. ivlng sets every input to 0 before the Verilog processes start, so a low rst_n never makes a falling edge. The logic is reset on the first clock edge instead, and the chain bench must hold rst_n low over the first clock edges and start the search after the baseband has settled from code 0.

Window edge rounding in the tone extractor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A window given as ``-to 200n`` was rejected as lying outside data that ended at 200 ns, because 200 times 1e-9 rounds to 2.0000000000000002e-7. A number with an engineering suffix is now read as the string ``200e-9``, which gives the same double as the time that ngspice prints.

Slow reading of long transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tone extractor took 1.9 s for 33 000 rows, mostly in splitting each row with a regular expression, which puts a 1.5 us receiver run near 20 s. A row is now checked for stray characters with one expression and then read as a Tcl list, which cut the time to 0.7 s.

Transient window cut by the start time of tran
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transient run with a start time (``tran 25p 400n 200n``) wrote its first row 7 ps after 200 ns, so the tone extractor rejected a window starting at 200 ns as lying outside the data. ngspice stores the first accepted time point at or after the start time, not the start time itself. A deck that feeds tools/tone.tcl must start saving a little before the window (0.49 us for a window from 0.5 us).

Trim bench runs over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim runs took 122 s for the 1.2 us transient, 81 s for the comparator search and 46 s for the 0.5 us transient at tt. A maximum step of 20 ps in each of the ten short comparator transients had forced 5000 points per trial, and the clock edges alone need far fewer, so the search now leaves the step to the edges and takes 17 to 24 s. The LO transients need about 45 accepted points per LO period at any maximum step from 50 to 250 ps, and KLU is already the solver, so they stay near 2 ms per point.

Trim segments read before the baseband settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each trim segment was read as one 91-period average (100 ns) ending 300 ns after its change. Longer runs of the decks of ss_hot sample 6 (800 ns for the residual, 1.5 us for the step) showed that the baseband was still moving with one time constant of about 73 ns: the residual transient, which starts from the operating point with the LO static, read -11.62 mV at the output against -8.77 mV settled, so the residual row carried 0.15 mV of settling error at the OTA input (0.62 mV printed against 0.47 mV). Each segment is now 200 ns long and is read as three 9-period averages 40 ns apart, the last at its end; the final value adds the sum of the remaining differences, which fall by a fixed ratio for one pole (tools/trim.tcl, settle). On the same decks this left -0.23 mV of error at the output for the residual (0.012 mV at the input) and under 0.01 mV for the other segments. A change of under 10 uV between the last two averages counts as settled, and averages that grow, turn back or fall by a ratio above 0.9 stop the run. With all four segments at 200 ns in place of 300 ns, the trim bench simulates 800 ns with the LO running in place of 1.2 us, and over the 32 samples the model's predicted output at the chosen code agrees with the transistors within 0.027 mV at the input (``signoff sim`` of the trim bench at each corner), against 0.12 mV in the clean-clone run of commit 83efa20, which read the segments the old way.

Mismatch draws follow the instance order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A kit transistor moved from second to first place in a deck received another mismatch draw, while changing its connections did not. Each deck of one trim sample therefore rebuilds the popmix body from cells/popmix.spice in the same order and only renames nodes (the OTA's bbp pin, the comparator inputs). The residual of the second transient agrees with the linear prediction from the first within 0.01 mV at the OTA input, which confirms that both transients see the same sample.

Tone extractor accepted coarse transient grids
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tone extractor accepted any grid with ten samples per RF period on average and no step above a quarter period. Linear interpolation scales a tone by about 1 - (pi h / T)^2 / 3 for a step h, which is 2 dB at a quarter period, so a coarse run could have passed with a wrong gain. The largest step is now a twentieth of the RF period (0.07 dB at most), which the receiver benches meet with their 25 ps maximum step.

That scale still cost up to 0.06 dB of gain at the 50 ps step of chain. The extractor now applies its own weights to a unit tone on the same grid and divides each phasor by the result, which removes the scale for the tone itself; S11, a ratio of two phasors at one frequency, is unchanged. On a test grid of steps from 30 to 54 ps the gain error went from 0.047 dB to 0.0004 dB (tests/tone.test, tone-1.10). rx keeps its 25 ps step all the same, because at 50 ps the simulated waveform itself changes (CI time, attempt 7); at 25 ps the correction moves the gain by about -0.013 dB.

Tail probe lost to extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up benches read the tail current as ``@m.x1.xota.xm2...[id]``, which does not exist in an extracted netlist. Settling is now judged against the operating point at full supply (the sources carry dc values for it): the supply current within 0.3 mA of it, 10% of the 3 mA tail, so a collapsed tail or a stuck stage shows, and the trim DAC's source and sink totals within 0.8 uA (half a unit) of it. The DAC is not drawn, so its devices are still probed by name. The operating point itself must have the outputs within 5 mV of vcm, or the run prints nothing.

Supply current ringing under the trapezoidal rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In startup_high the supply current alternated by about 350 uA from one time point to the next for the whole run while every node and every drain current matched the operating point, so the supply condition never settled. The trapezoidal rule leaves a ringing current in the large capacitors after the forced start. The start-up benches integrate with gear, which gives 4.6 uA.

Comparator polarity fault on a short bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted comparator fault (inputs swapped at the top level) was caught by function_typical, one 12 to 15 minute chain run. The polarity bench drives 40 uA of either sign into the OTA inputs of the whole receiver with the LO stopped and checks that cmp is high exactly when outp is above outn at the last strobe of each half. It takes about 7 s a corner and fails with 2 wrong decisions under the fault.

Calibration from a supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

chain now starts from a 1 us supply and bias ramp with the LO input static, and cal_en comes 2 us after the ramp, the time at which the startup row holds the receiver and the DAC settled. The LO starts with cal_en, 9 clocks before the first decision. ngspice's .param values are not seen in the control block, so the times reach it through .csparam, and a measure at the last time point fails (out of interval), so the code is read 1 ns before the end. The predicted code now takes the DAC's step from the source total measured in the same run (3.18 uA per code at tt) in place of 3.2 uA typed in.

Real-number model
-----------------

Gain from the ideal mixer relation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model used the ideal relation of the error budget, a Thevenin source of (2/pi) v_s behind Ra + 2Rsw with Rsw from the switch's dc conductance (20.2 ohm at tt), and port voltage 2Rsw/(Ra + 2Rsw) times the emf with the baseband shorted. With the OTA's measured gain and the baseband cell's passives it gave 28.59 dB at tt and 915 MHz against 27.71 dB from the rx deck, 0.88 dB apart against the 0.5 dB of the model_agreement row. The final LO inverters cross near 0.8 V, and with 0.5 V on source and drain the switches conduct only above about 1.3 V, so both pairs are nearly off for about 6% of each period (11% at ss_cold). During that gap the port is open, which raises the port voltage. The model now takes the conductance of each switch against its gate voltage (dc sweep) and the gate waveforms of one LO period (transient of the LO path into the quad), both from model_mixer.sp, and computes the mixer as a linear periodically time-varying network: the fundamental c1 of D/(1 + Ra G), the average y_bb of G - Ra D^2/(1 + Ra G) and the average q0 of 1/(1 + Ra G), with G and D the half sum and half difference of the two pairs' conductances. At tt this gives k_mix 0.693 in place of 2/pi and r_mix 99.8 ohm in place of 90.4, and 27.69 dB, 0.02 dB from the transistors.

The relation holds the baseband voltage over an LO period. A transient of the LO path and quad alone into 20 pF and 100 ohm a side (ss_cold) agreed with it within 0.1% in baseband voltage and port voltage, and a harmonic-balance solution with the baseband capacitors at 2 f_LO and up to the 21st LO harmonic moved the gain by 0.015 dB, so the held-voltage form is kept. Without the capacitors (100 ohm alone) the same transient read 7% lower baseband voltage and 16% higher port voltage than the relation, because the baseband then follows the 2 f_LO currents.

Switches measured at the wrong baseband level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the switch sweep and the LO transient at 0.5 V on source and drain, the model missed the transistors by 0.54 dB at ss_cold (26.83 against 27.37 dB), 0.45 dB at ss_hot and 0.41 dB at ff_cold, while tt agreed within 0.02 dB. The OTA's gain across its inputs taken from the rx run with the LO running matched the model's within 0.1%, and the mixer alone matched the relation, so the error lay between them. The receiver's baseband sits at 0.476 V at ss_cold (0.501 V at tt), not at 0.5 V, because the bias cell makes vcm as a fixed fraction of the supply (0.475 V at 1.71 V, 0.525 V at 1.89 V), and 24 mV more gate drive lowers Rsw by several percent. model_mixer.sp now holds source and drain at the baseband level that model_baseband.sp reads from the receiver's operating point. The model is then within 0.03 dB at tt, 0.04 dB at ss_cold, 0.05 dB at ss_hot and 0.12 dB at ff_cold (`signoff sim` of the model bench at each corner on the extracted core).

Third-order term from a static sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's third-order term came from a static sweep of the on-state network, fitted with a cubic and a fifth-order term and kept to the cubic, and its two tones sat at -25 and -20 dBm, where the transistors clip. It gave +2.3 dBm at tt where a mixing two-tone on transistors gives -0.4 dBm. The products are made inside the OTA loop, whose gain falls from about 36 at DC to about 4 at 1 MHz, so a static sweep overstates the linearity at the IF.

model_two_tone.sp now runs the on-state network (LO static, the port DC coupled at the measured baseband level) with tones at 1.0 and 1.2 MHz at -43 and -38 dBm, then a static sweep of the port 100 mV either side of zero past the outputs' clip (0.92 V at tt). The bench takes k3 from the output products at the lower level and the clip as an output limit, and fails when the products rise by more than 0.3 dB/dB away from 3 on transistors or on the model. At -40 and -35 dBm the transistors' slope was 3.38 at ff_cold, and lower pairs fell below 2.7 at ss_cold (2.6 at -50 and -45 dBm at tt, unmoved by step, reltol or vntol, cause not found). The transistors' products sit about 40 deg off the phase that a plain cubic gives at tt, and the model matches their size only.

The on-state network's IIP3 is not that of the receiver. The on-state gain from the emf is about 4.4 dB higher than the mixing gain, and the products follow the output level, so the on-state IIP3 lies about 4 dB lower (-4.7 against -0.4 dBm at tt). The row model_iip3_agreement therefore compares like with like: the model run on the on-state network (the emf behind 50 ohm and two switch resistances) against the transistors' on-state two-tone at the same corner and levels. Because k3 comes from that same run, the row checks the model's on-state gain, its loop and how the term is applied, and not the mixing. The mixing is compared in the linearity records (two_tone bench at tt and ss_hot) and in one run at tt made with the model work, with the 64 um switches: transistors -0.40 dBm with tones at -35 dBm (358,685 time points, 523 s of CPU), model -0.77 dBm. With the 76 um switches the transistors give -1.34 dBm at tt and -2.70 dBm at ss_hot at -40 dBm a tone (make linearity on 162fdd4), and the model -1.26 and -1.91 dBm (clean-clone run of 166116c), 0.08 and 0.79 dB apart.

Logic and flow
--------------

Comparator decision taken as asynchronous
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first constraints for the stock flow treated cmp like cal_en, as an asynchronous input bounded to 10 ns with no hold check. The comparator is strobed by the same 20 MHz clock and its decision arrives 1.6 to 2.7 ns after the rising edge (comparator bench, four corners), so cmp is now an input of clk with 5 ns of maximum and 0.5 ns of minimum delay, and its hold path is timed. The worst setup slack became 9.39 ns (cal_en against its 10 ns bound) and the worst hold slack 0.118 ns at the fast corner.

Decisions before the baseband settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

popmix_cal took each decision 5 clocks (250 ns) after the trial code changed. Driven with a 16-code step, the model's output was then 0.149 LSB from its final value with the tt parameters and 0.358 LSB with the ss_hot ones, and 18 offsets 0.3 LSB either side of the thresholds of codes 16, 32 and 48 gave 6 wrong codes with the ss_hot parameters (-5.83 mV gave code 48 where the thresholds give 47). The logic bench had passed, because it ran the tt parameters only and kept every offset at least half a step from a threshold. Each trial is now held 8 clocks, so the decision comes 350 ns after the change, when the same step is within 0.024 LSB (tt) and 0.082 LSB (ss_hot). The logic bench runs every case with both parameter sets, including the 18 threshold cases, and the old hold fails them.

Abort taken one clock early
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A design that took its enable from the first synchroniser stage, and so aborted one clock early, passed the logic bench, because its aborts fell on clocks where the code did not change. An abort is now placed as the MSB is decided, so the held code differs by one clock, and that design fails 6 checks a parameter set.

Comparator strobe through reception
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator was strobed by the free-running 20 MHz clock. In rx at tt each falling strobe kicked the output common mode by -16 mV and each rising one by +3 mV, recovering within 1 mV only after 20 to 24 ns of the 25 ns half period, and the 183rd harmonic of 20 MHz falls on 4 f_LO. popmix_cal now drives cmp_clk itself: clk gated by an enable registered on the falling edge, running from the start of a search through its last decision. rx holds cmp_clk low, as it stays after calibration, and chain takes it from the logic and judges it after cal_done (strobe_stopped).

Design-rule errors in the routed GDS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's full DRC of the stock flow's 6_final.gds found 22 licon.8a errors, two in each sky130_fd_sc_hd__clkdlybuf4s15_1 that the flow had placed as a port buffer, while the router reported no violation, because the defect lies inside that cell's GDS. flow/config.mk adds the cell to the platform's list of cells not to use, and the flow bench now runs Magic's full DRC on the final GDS and prints the count (flow_drc). With the line removed in a scratch copy the flow placed 13 such buffers and the count was 26, all licon.8a.

Clock gate in the stock flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA infers a clock-gating check only where the gated clock reaches a register, and cmp_clk leaves popmix_cal at a port. The constraints therefore find the falling-edge enable flop and its AND gate and put two data checks on the gate, the enable settling before clk rises and holding until clk falls. cmp_clk is a generated clock at its port, and cmp's input delay is taken from it, so that the strobe's own delay is included. The slack of the gate checks is 23.62 ns (setup) and 0.80 ns (hold) at slow, 24.40 and 0.23 ns at fast.

CI time
-------

The first clean-clone run with the model, logic and flow benches took 301 min of user CPU and 57 min of wall time on 8 cores (`.ci/run` on commit 40343ee), against 200 min and 40 min. Every row was met and every fault caught. The time went to the transistor runs that the rows ask for: trim 120 min (32 samples), chain 83 min (5 runs), rx 48 min (12 runs), the model bench 44 min (4 runs and 4 for its fault), the rest about 6 min. Four attempts were made.

1. Per-run cost. The rx deck at tt and 915 MHz from that run took 141 s of CPU alone on this machine against 106 s recorded for the same deck in the previous landing, and 238 to 257 s while eight runs shared the machine. Eight copies of a 0.3 us slice of the same deck took 30 to 35 s each against 25 s alone, so the sharing costs between 1.25 and 1.8 times, more for the long runs. Not a fix, a measurement, and a misleading one (attempt 5): these copies ran outside signoff, where ngspice uses two OpenMP threads.
2. Larger steps while the LO is static. chain spends its first 2.9 us with the LO static, and took 118 s of CPU there alone with the 50 ps maximum step that tools/tone.tcl needs in the tone window. With a 250 ps maximum step an rx slice with the LO running took 31.9 s against 25 s, 16% of its steps exceeded the 54 ps that the tone window needs, and a breakpoint every 50 ps in the window, to restore the fine grid there, made ngspice take 11 ps steps. Dropped.
3. Shorter trim transients. The segments of the first trim transient went from 350 to 300 ns (4.2 time constants at ss_hot after the 100 ns window), the residual transient from 400 to 300 ns, and the comparator search from 8 to 6 trials (0.05 mV at the OTA input). Kept. This saves about a tenth of the trim bench.

4. A 50 ps maximum step in rx. The rx deck at tt and 915 MHz took 137 s of CPU against 167 s with its 25 ps step (two runs side by side), which would save about 11 min over the rx and model runs of CI. The trim transients gained nothing from it (69 s against 67 s for the first transient). Not applied, because it raises the interpolation bound of tools/tone.tcl from 0.015 to 0.06 dB and CI would still be over both figures.

With the shorter trim transients the run of commit b11dcee took 235 min of user CPU and 45 min of wall time, and the run of commit 363df3d, with the same benches, 207 min and 37 min, every row met and every fault caught in both.

5. One thread a run. ngspice as installed here runs two OpenMP threads unless told otherwise, and a trim transient run alone took 105 s of CPU with two threads against 82 s with one. Every deck was given ``set num_threads=1``, but the clean-clone run of that commit (83efa20) took 214 min of CPU and 41 min of wall time, no better: signoff runs ngspice with its own start-up file, which already sets one thread, so attempt 1 had measured a cost that CI never paid. The lines were removed again. Run directly with one thread, eight copies of the residual transient of one trim sample took 20 to 28 s each against 25 s alone, so sharing the machine costs little; the machine's own speed does vary, and the same deck took 25 s alone and, half an hour later, 32 s. KLU, which the trim decks lacked, was kept from this commit (69 s against 82 s for the first transient, side by side).
6. Trim segments settled by extrapolation (Trim segments read before the baseband settled). Each sample simulates 800 ns with the LO running in place of 1.2 us, and the residual is read closer to its settled value.
7. A 50 ps maximum step in rx, now that the tone extractor corrects its interpolation (Tone extractor accepted coarse transient grids). Side by side at tt and 915 MHz the run took 155 s of CPU against 215 s, but S11 moved from -22.17 to -21.31 dB and the gain by -0.07 dB after the correction, so the solution itself changes at that step. Not applied; rx keeps its 25 ps step.
8. chain at the usual truncation tolerance. ngspice lowers trtol from 7 to 1 for the whole circuit whenever a deck holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"). A 0.4 us slice of rx took 34,204 time points with one XSPICE device added, a bridge or a pair of digital inverters alike, against 14,076 without. With ``set xtrtol=7``, the tolerance of every other bench, chain's two runs at tt took 625 s of CPU each against 860 s, with the same codes and calibration time, the offset after calibration within 0.02 mV and the gain 0.06 dB lower. The clean-clone run of that commit (25e2d41) then failed: at ss_cold and ss_hot ngspice stopped with "time reversal (3.425061e-06->3.425058131e-06) in Icarus Shim VPI". At the looser tolerance ngspice takes back steps that the co-simulation of popmix_cal has already passed, and Icarus can't go back in time. Reverted; chain keeps the tolerance that ngspice sets for it. That run took 177 min of user CPU and 36 min of wall time, with two of the five chain runs stopped early.

The clean-clone run of commit e5d43a3, with the trim segments settled by extrapolation, the tone extractor's correction and chain at the tolerance that ngspice sets for it, passed with every row met and every fault caught, but took 249 min of user CPU and 62 min of wall time. The machine was slow in that hour: rx took 318 s a run against 215 s in the run of 25e2d41 an hour earlier and 181 s in the run of 83efa20, chain 1,343 s against 788 s, and trim 163 s a sample against 93 s and 131 s. The CPU figure follows the machine's speed as much as the benches, and the CI time stayed in signoff/pending with the figures of this run until the changes below.

Four more changes, none of which drops a row, corner, sample or LO frequency:

9. popmix_cal as native XSPICE gates. Yosys synthesises the RTL into 104 gates and 28 flops (tools/gates_synth.tcl), tools/gates.tcl writes them as XSPICE digital primitives into build/gates (never committed) and as a Verilog netlist, and `make test-gates` proves that netlist equal to the RTL in Yosys and compares the XSPICE netlist in ngspice with Icarus on two searches. Native gates take back rejected steps, so chain runs at ``xtrtol=7``. At tt chain took 213,217 time points and 275 s of analysis for 7.7 us of circuit time, with the code (18), calibration time and offset as the logic gives them, where a count at tt on commit 448a8dd gave 344,296 time points for 6.3 us with d_cosim at the tolerance of 1. chain keeps its supply ramp and its 50 ps step.
10. The dac_bit_weight fault on a short bench. The row model_trim_sweep moved from the model bench to trim_sweep, which runs the block decks, the DAC and the comparator at its corner and the model's search against 13 offsets, without the rx run. The fault now reruns about 50 s a corner in place of the whole model bench. Under the fault bit 4 reads 202 uA like bit 5 and the worst residual is 4.37 mV at tt.
11. A shorter rx window. rx saves from 0.25 us and reads its tone from 0.3 to 1.3 us in place of 0.5 to 1.5 us. From one run at ss_hot, where the baseband is slowest, the two windows gave gains 25.7427 and 25.7458 dB and S11 -12.5217 and -12.5233 dB at 915 MHz, and 25.7341 and 25.7368 dB, -12.4835 and -12.4849 dB at 928 MHz. The model bench's rx run uses the same window.
12. chain starts the LO at the end of the DAC refresh, 0.43 us (8.5 clocks) before the first decision, because the refresh does not need it. Each run then simulates 3.8 us with the LO running in place of 4.7 us.

The clean-clone run of commit 82bbc72 with these changes took 107.5 min of user CPU and 19.5 min of wall time on 8 cores, with every row met and every fault caught, within the 150 and 40 minutes of the budget. The earlier runs recorded each bench's wall time only, so the share of the saving that came from the machine's speed in that hour can't be separated for rx and trim. chain's count does not depend on it: 28,900 time points a microsecond of circuit time against 54,650 with the co-simulated RTL. A run 1.7 times slower, the spread seen from hour to hour on this machine, would take about 180 min, so the README now gives each bench's time points beside its analysis time.

13. The offset searches run the model linear. With the model's third-order term taken from the on-state two-tone, trim and trim_sweep ran that deck in every sample as well, and the clean-clone run of commit 3b2cb52 took 156 min of user CPU and 26 min of wall time, over the 150 min budget: trim took 110 s of analysis a sample against 61 s, with 55,491 time points against 49,303. Its search keeps the output within about 0.2 V, where the third-order term moves it by under 1% and the clip is far away, so those two benches now set k3 to zero and the limit at twice the supply, and only the model bench runs the two-tone. The same run failed on the cmfb_sign fault, whose patch no longer applied after the OTA script's names and size comments changed. The patch was made again against both files.

Drawn core and extraction
-------------------------

One device per finger
~~~~~~~~~~~~~~~~~~~~~

signoff's own extraction of the OTA has 1,440 devices (682 lvt pfet fingers, 356 pfet, 324 lvt nfet, 40 resistor segments and 38 MIM units), against 19 lines in the schematic. With the three drawn cells written out that way, 200 ns of the rx deck at tt took 245 s of CPU against 13.4 s merged and 10.8 s on the schematic. tools/extract.tcl takes Magic's capacitance extraction (coupling included, no threshold, because Magic writes one capacitor a pair of nets and a 10 fF threshold dropped about half of the quad's wiring) and tools/merge.tcl merges parallel fingers, resistor segments and MIM units, which leaves the OTA at 35 lines with 9.3 pF of wiring capacitance (``make extract`` at d0816e9). Merging the resistor segments and MIM units as well as the fingers took the OTA from 99 lines to 35.

Magic writes drain and source in alternate order from finger to finger, so the merge keys a group on the pair in sorted order and swaps ad with as to match. Every merged line carries the group's totals over the count. Every dummy finger draws a "device missing 1 terminal" warning from Magic, which is harmless for dummies and is listed in build/pex/CELL.log.

Dummy junctions
~~~~~~~~~~~~~~~

Magic gives each finger its own share of the diffusion on its drain and source. A dummy whose drain and source are one net has a single terminal with a share, and ext2spice writes the node's whole diffusion again on the other (the drawn total, which the .ext file gives as the node's area) or zero once the node has been written. The merge takes a dummy's terminal that is at least as large as the rest of its node for that total and keeps only what the shares leave, so the node comes out at its drawn area. Before the fix every such node was counted about twice.

.. list-table::
   :header-rows: 1

   * - Node
     - Drawn
     - Merged before
     - Merged now
   * - OTA tail
     - 1,809.6 um2
     - 3,584.4 um2
     - 1,809.6 um2
   * - OTA cmtail
     - 102.1 um2
     - 199.9 um2
     - 102.1 um2
   * - quad vss (dummies only)
     - 15.2 um2
     - 22.8 um2
     - 15.2 um2

The perimeters follow the same pattern (tail 12,696 um, against 25,148 um before).

MIM plates
~~~~~~~~~~

Magic's plane order puts capm outside metal3 and metal4, so its extraction counts the top plate's metal4 over the bottom plate's metal3 although capm shields it. A lone 30 um by 30 um unit extracted with the same settings gave 79.0 fF between its plates with capm and exactly the same with capm and its contact erased. In the OTA the 18 units between each output and its Miller node gave 1.486 pF (82.5 fF a unit). With the top plates' metal4 removed from the two MIM cells, 7.8 fF of wiring remained, so Magic counts 82.1 fF a unit in the arrays.

The merge takes the kit's Magic coefficients for metal4 over metal3 (84.03 aF/um2 on the plate, which sits 0.195 um inside capm, and 70.52 aF/um along its edge), 82.03 fF for a 30 um unit, off the coupling between the two plate nets. The edge part depends on the metal3 around a unit, so a remainder below zero is held at zero. A coupling smaller than the overlap part alone stops the merge. The OTA's wiring fell from 12.43 to 9.32 pF. Each output keeps 9.2 fF to its Miller node, and the 81.1 fF from each output to cms across the sense units is held at zero.

Schematic against extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each binding row at its worst corner on the schematic of every block (``signoff sim --schematic``) and with the switch quad, the final inverters and the OTA from their merged extraction (the CI run in the README), on the design as it now stands. The extraction keeps every binding row at least 10% (bandwidth, power), 0.3 dB (gain, S11, noise) or 5 deg (margins) from its limit, so no further change was needed for it.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Schematic
     - Extracted core
     - Change
   * - conversion gain
     - ss_hot, 928 MHz
     - 25.47 dB
     - 25.75 dB
     - +0.28 dB
   * - S11
     - ss_hot, 928 MHz
     - -12.19 dB
     - -12.50 dB
     - -0.31 dB
   * - power
     - tt, 928 MHz
     - 10.08 mW
     - 10.52 mW
     - +4.4%
   * - bandwidth
     - ss_hot
     - 2.380 MHz
     - 2.245 MHz
     - -5.7%
   * - differential loop margin
     - ss_cold
     - 90.5 deg
     - 85.1 deg
     - -5.4 deg
   * - common-mode loop margin
     - ff_cold
     - 73.1 deg
     - 72.5 deg
     - -0.6 deg
   * - LO-static differential margin (own row)
     - ff_cold
     - 77.1 deg
     - 74.7 deg
     - -2.4 deg
   * - LO-static common-mode margin (own row)
     - ff_cold
     - 72.5 deg
     - 71.7 deg
     - -0.8 deg
   * - noise figure estimate
     - ss_hot
     - 8.45 dB
     - 8.36 dB
     - -0.09 dB
   * - startup
     - ss_cold
     - 737 ns
     - 738 ns
     - none (the DAC's delay sets it)
   * - settling from vdd (own row)
     - ss_hot
     - 447 ns
     - 511 ns
     - +64 ns
   * - residual offset
     - tt, samples 1 and 2
     - 0.034 and 0.126 mV
     - 0.060 and 0.060 mV
     - within the sample spread
   * - function
     - ss_hot
     - 25.50 dB
     - 25.75 dB
     - +0.25 dB

The extracted quad has less switch resistance than the schematic's estimate (30.9 against 32.9 ohm at ss_hot), which raises the gain and lowers S11. The drawn LO path's wiring and junctions cost the power, and the OTA's wiring the bandwidth and the differential margin at ss_cold.

Wire resistance in the drawn quad and final inverters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quad and the final inverters are judged in their own configurations on signoff's own extraction with parasitics rc. Their ``extracted`` keys were dropped, because a project's own netlist is simulated as it stands and would leave the resistance out. The receiver configuration keeps the merged capacitance extraction.

In the first quad, rf entered at one end of the metal2 tracks and baseband left at the other, so every switch current ran the whole 24 um track. The rf and baseband nets now rise on metal4 at the centre of the quad, with their ports between the rows. Each track carries metal3 and metal4 straps, metal3 broken at every gate strip and metal4 at every riser of another net. Magic's resistance extraction joins two layers at a single point of each via box, so one long via box along a strap gained little, and the straps use two-cut boxes on a 0.96 um pitch. With 64 um switches the wiring then added at most 7.35 ohm to a switch, against 8.35 ohm before, and Rsw with resistance was still 38.29 ohm at ss_hot (30.95 ohm without).

About 5 ohm of those 7.35 ohm is in the devices and cannot be reduced by wiring. It comes from the diffusion contacts (185 ohm each, 11 on a 4 um column), the local interconnect, and the metal1 and via1 of each column, and only taller columns reduce it. The switches were therefore widened to 76 um, still nf 16 but with 4.75 um fingers (14 contacts on a column), which keeps the common-centroid order, the dummies and the centre feed. The source and drain tracks, their via1 pads and the straps are spread over the taller rows on a 1.15 um pitch (0.975 um before) and widened by the same amount. Rsw with resistance is now 32.49 ohm at ss_hot, 7% under the 35 ohm row, and the wiring adds at most 6.86 ohm to a switch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rsw without resistance
     - Rsw with resistance
     - Added by the wiring
   * - tt
     - 16.79 ohm
     - 23.61 ohm
     - 6.82 ohm
   * - ss_cold
     - 19.99 ohm
     - 26.83 ohm
     - 6.84 ohm
   * - ss_hot
     - 25.63 ohm
     - 32.49 ohm
     - 6.86 ohm
   * - ff_cold
     - 9.50 ohm
     - 16.28 ohm
     - 6.78 ohm

The final nfets had 6 um fingers (nf 4), each gate contacted at one end only because fingers of l 0.15 um alternate their gate contacts between top and bottom. They are now 4 um fingers (nf 6), which halves the gate resistance seen from the strap in the extraction (about 150 against 300 ohm), and with 64 um switch gates the lo crossing with resistance fell from 1.033 to 0.979 V at tt. Fingers of 3 um (nf 8) gave 0.981 V with resistance but 1.002 V on the schematic at tt, because the narrower fingers are weaker in the models, so they were not kept.

The lo_final bench loads each phase with two switch gates and the gate wiring of the drawn quad, lumped from the quad's capacitance extraction. With the 76 um gates and the wider quad's wiring (about 31 fF a phase), the final inverters keep their sizes. The crossing with resistance rose by at most 0.010 V and stays under the 1.0 V row at every corner, and the slowest edge at tt is 82 ps with resistance (70 ps without).

.. list-table::
   :header-rows: 1

   * - Corner
     - lo crossing without resistance
     - lo crossing with resistance
   * - tt
     - 0.972 V
     - 0.981 V
   * - ss_cold
     - 0.685 V
     - 0.704 V
   * - ss_hot
     - 0.971 V
     - 0.976 V
   * - ff_cold
     - 0.895 V
     - 0.917 V

On the receiver, which simulates the merged capacitance extraction, the wider switches raise the power at tt and 928 MHz from 10.53 to 10.69 mW, which stays under 10.8 mW, 10% below the 12 mW row.

.. list-table::
   :header-rows: 1

   * - Run
     - gain
     - S11
     - power
     - noise figure
   * - rx, tt, 902 MHz
     - 28.92 dB
     - -23.22 dB
     - 10.61 mW
     -
   * - rx, tt, 915 MHz
     - 28.91 dB
     - -23.26 dB
     - 10.65 mW
     -
   * - rx, tt, 928 MHz
     - 28.89 dB
     - -23.31 dB
     - 10.69 mW
     -
   * - rx, ff_cold, 915 MHz
     - 31.69 dB
     - -11.50 dB
     - 11.34 mW
     -
   * - noise, ss_hot
     -
     -
     -
     - 8.13 dB

The figures with resistance come from ``signoff run signoff/popmix_switch_quad.toml`` and ``signoff run signoff/popmix_lo_final.toml`` of commit 24696cd. Those without come from ``signoff sim`` of copies of the same two configurations with parasitics c, and the receiver's from ``signoff sim signoff/popmix.toml`` of rx, lo and noise after ``make extract``, on the same commit.

The noise estimate puts the wiring's 6.86 ohm in series with each conducting switch of its on-state network (benches/noise.sp), which gives 8.47 dB at ss_hot against 8.13 dB without it and 8.36 dB with the 64 um switches and no wiring (``signoff sim`` of noise on commit 4b62683).

The wider switches lower the source resistance that the OTA's loop sees, and the baseband bandwidth at ss_hot fell to 2.17 MHz (2.245 MHz in the clean-clone run of 82bbc72 with 64 um switches), within 10% of the 2 MHz row. The feedback capacitors went from 8.5 pF (5 units of 29 um) to 5.8 pF (3 units of 31 um), which gives 2.25 MHz at ss_hot and keeps the LO-static differential margin at 65.2 deg or more (ff_cold) against 73.9 deg before. 6.7 pF gave 2.22 MHz (``signoff sim`` of baseband, loop and loop_static at four corners from scratch copies of the baseband cell).

Crossed corners
---------------

The shortest benches were run once outside CI at six crossings of the specification's ranges, from a scratch copy of the configuration with the extra corners (the locked corners are unchanged), on the extracted core as it stands after every repair above. rx is at 915 MHz, trim has two mismatch samples (with the 400 ns segments that CI has since shortened to 350 ns and then 300 ns), and chain ran at the two crossings with the lowest gain and the smallest trim step. Every row is met at every crossing, the common-mode margin with the LO stopped keeps at least 60 deg, and the noise estimate stays within 9 dB. Nothing failed, so no crossing became a row of its own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bandwidth MHz
     - loop dm / cm deg
     - LO stopped dm / cm deg
     - NF dB
     - startup ns
     - slow / high ns
     - polarity errors
     - gain dB, S11 dB, power mW
     - residual mV, worst of 2
     - chain gain dB
   * - ff, 1.71 V, 85 C, low passives
     - 3.35
     - 106.7 / 70.8
     - 61.3 / 69.2
     - 8.34
     - 575
     - 0 / 538
     - 0
     - 25.75, -19.9, 10.04
     - 0.115
     - not run
   * - ss, 1.89 V, -40 C, high passives
     - 2.53
     - 80.2 / 81.1
     - 90.6 / 80.4
     - 5.58
     - 561
     - 0 / 157
     - 0
     - 29.38, -22.9, 10.95
     - 0.150
     - not run
   * - sf, 1.71 V, 27 C
     - 2.79
     - 109.1 / 73.2
     - 75.4 / 72.4
     - 7.10
     - 611
     - 0 / 140
     - 0
     - 27.20, -18.9, 9.68
     - 0.070
     - not run
   * - fs, 1.71 V, 27 C
     - 2.94
     - 111.0 / 84.4
     - 73.7 / 83.1
     - 7.47
     - 607
     - 0 / 530
     - 0
     - 25.86, -16.6, 9.80
     - 0.178
     - not run
   * - ff, 1.89 V, -40 C, high passives
     - 2.26
     - 84.0 / 82.4
     - 96.4 / 81.7
     - 5.29
     - 473
     - 0 / 428
     - 0
     - 31.98, -14.9, 11.14
     - 0.099
     - 32.09 (code error 1.00 and 0.00 LSB)
   * - ss, 1.71 V, 85 C, low passives
     - 3.72
     - 106.5 / 65.6
     - 63.4 / 64.4
     - 8.63
     - 701
     - 0 / 382
     - 0
     - 23.98, -13.9, 9.82
     - 0.195
     - 23.96 (code error 0.84 and 0.16 LSB)

Linearity and blockers
----------------------

The figures in this section come from private runs on the schematic (every block as in cells/, no extraction) unless a run is named, made while the causes were looked for, with the 64 um switches and 8.5 pF feedback capacitors of that time. The 76 um switches that the quad's wire resistance asked for raise the gain by about 1.2 dB, and the products follow the output level, so they lower the IIP3 by about as much. The records of the extracted core at tt and ss_hot are in Linearity records, from ``make linearity``.

Where the in-band third-order products arise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An on-state two-tone at the IF (LO static with lo_in_p high, the port DC coupled at 0.5 V through 25 ohm a side, tones at 1.0 and 1.2 MHz, a 5 us window on a 2 ns grid) gives the IIP3 below at -40 dBm a tone. The products rise 2.7 and 3.0 dB/dB between -45, -40 and -35 dBm and 4.0 dB/dB above, where the outputs start to compress. A window that kept its last point added a floor of 3e-5 V in every bin, which read as a slope of 1.4 at low levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - On-state IIP3 dBm
     - Mixing IIP3 dBm at -30 dBm a tone
   * - tt
     - -4.43
     - -0.72
   * - ss_cold
     - -2.81
     -
   * - ss_hot
     - -3.80
     -
   * - ff_cold
     - -5.67
     - -1.98

The mixing run (two tones 1.0 and 1.2 MHz above a 915 MHz LO, 5 us window, 50 ps steps) took 989 s of CPU at tt and 1,254 s at ff_cold. Its IIP3 stands 3.7 dB above the on-state figure at both corners, which is the difference of the two gains from the source emf (25.8 dB on-state, 22.1 dB mixing at tt), so the products are set by the output level.

The products did not follow the loop gain at the IF. Halving and quartering the Miller capacitors raised the OTA's gain at 1 MHz by 1.9 and 3.7 times (the fundamental across the OTA inputs fell by that much), and the on-state IIP3 rose only 0.6 and 0.8 dB. Ideal feedback resistors, feedback capacitors, Miller capacitors, nulling resistors, sense resistors and output current sources changed it by less than 0.1 dB, an ideal 22 ohm in place of each switch by 0.6 dB, and the output devices at half and a quarter of their width, at twice their length or with the standard threshold by -0.5 dB or less. Only the output stage's current moved it: 50% more current gave 3.0 dB at tt and 4.4 dB at ff_cold. The products are set by the signal current that the class-A output stage delivers into the feedback resistors (i = v_in / r_mix whatever Rf is, so 30% less Rf gave 0.1 dB) against its 0.47 mA bias.

IIP3 attempts
~~~~~~~~~~~~~

The stretch row asks 0 dBm of in-band IIP3 at every corner. On the schematic the mixing IIP3 is -0.72 dBm at tt and -1.98 dBm at ff_cold, so about 2.5 dB is needed at ff_cold.

1. Loop gain at the IF. The Miller capacitors at 16.5 and 8.3 pF gave -3.82 and -3.63 dBm on-state at tt against -4.43 (0.6 and 0.8 dB). The loop gain is not the lever, because the products stay near the same value across the OTA inputs when the gain rises.
2. Output stage current. xm3 and xm4 at 15 units in place of 10 gave -1.38 dBm on-state at tt and -1.25 at ff_cold, about +2.3 dBm mixing at both. It costs 0.85 mW, which takes the power at tt from 10.5 to about 11.4 mW, within 5% of the 12 mW limit. Halving the common-mode amplifier's tail to pay for it upset the 7.5 to 1 ratio between its diodes and the first-stage loads, and the outputs left their common mode at ss_hot and tt.
3. Class-AB output. The output pfets' gates were AC coupled to the first-stage outputs of their own side (4 pF) and biased from the mirror gate through 1 Mohm, so that both output devices drive the load. At tt this gave -0.39 dBm on-state at no cost in power. At ff_cold ngspice found no operating point and fell back to a transient one, and the coupled gates' 4 us time constant would keep the outputs off their common mode for longer than the start-up row's 2 us.

None was adopted. On the receiver as it stands, with the 76 um switches, the two_tone bench gives -1.34 dBm at tt and -2.70 dBm at ss_hot with tones at -40 dBm, and the products rise 3.07 and 3.10 dB/dB from there to -35 dBm (make linearity on 162fdd4). The IIP3 stays in signoff/pending with these figures. A class-AB output stage with a DC-coupled bias (a floating current source between the output gates) is the next step. It needs a redrawn OTA and a start-up check of its own.

Blockers
~~~~~~~~

With a -10 dBm blocker 20 MHz above the LO and the wanted tone at -40 dBm, the wanted output at tt fell from 78.8 to 51.7 mV (3.7 dB). The blocker stood at 121 mV peak across the OTA inputs, 0.52 V across the first-stage outputs and 0.17 V at the outputs, so the loss arises in the OTA's first stage, ahead of the output swing. C_BB of 20 pF a side with the source and switch resistance puts the baseband pole near 170 MHz, and the OTA's loop gain is below one at 20 MHz, so nothing shunts the blocker at the OTA inputs.

.. list-table::
   :header-rows: 1

   * - Change, schematic, 915 MHz
     - Corner
     - Loss at -10 dBm, dB
     - Blocker at the OTA inputs, mV
   * - none
     - tt
     - 3.66
     - 121
   * - C_BB 100 pF a side
     - tt
     - 3.07
     - 104
   * - output stage current 1.5 times
     - tt
     - 1.98
     - 107
   * - C_BB 230 pF a side
     - tt
     - 1.50
     - 67
   * - 240 pF across bbp and bbn
     - tt
     - 0.83
     - 39
   * - 240 pF across bbp and bbn
     - ss_cold
     - 0.67
     - 33
   * - 240 pF across bbp and bbn
     - ss_hot
     - 0.36
     - 29
   * - 240 pF across bbp and bbn
     - ff_cold
     - 1.80
     - 54

The first four losses are taken against the unchanged circuit without the blocker, and the 240 pF rows against a run of their own without it. A capacitor across the pair acts on the differential blocker with a quarter of the area of two capacitors to vss. Each run took 255 to 515 s of CPU.

Blocker attempts
~~~~~~~~~~~~~~~~

The target is a 1 dB desensitisation point of at least -10 dBm at 20 MHz at every corner, without taking any binding row's margin below 5 deg. The binding row is loop_phase_margin_lo_static (55 deg, 74.7 deg or more before). With the LO stopped and the port coupled through 100 pF, the OTA inputs see only capacitance, so the capacitance across them and Rf make a pole near 300 kHz that the Rf Cf zero at 18.7 MHz comes too late to cancel. The figures below are from `signoff sim` of loop_static on the extracted core with scratch copies of the baseband cell.

1. 240 pF across the pair (132 units): 32.2 deg at ss_hot and 31.4 deg at tt. The same capacitor met the blocker point at tt, ss_cold and ss_hot and missed it at ff_cold (1.80 dB).
2. 240 pF with more feedback capacitance and a faster OTA: Cf of 17 pF a side gave 44.6 deg at ss_hot and a bandwidth of 2.50 MHz. With the Miller capacitors at 22 pF as well, 47.1 deg at ss_hot and 46.3 deg at ff_cold (schematic OTA), and at 16.5 pF with Cf of 13.6 pF, 43.3 and 42.4 deg. 10 ohm in series with the capacitor gave 35.0 deg.
3. Less capacitance: 40, 60 and 90 pF across the pair gave 55.8, 50.4 and 44.6 deg at ff_cold, and 120 pF with Cf of 17 pF gave 57.3 deg and 2.28 MHz of bandwidth at ss_hot. 40 pF already takes the margin below 5 deg.

None was adopted. On the receiver as it stands, with the 76 um switches and 5.8 pF feedback capacitors, the blocker row reads 4.04 dB at tt and 3.50 to 4.86 dB over the four corners (clean-clone run of 166116c, extracted core). A larger capacitor needs an OTA whose crossover stays above the Rf Cf zero with several hundred pF at its inputs, at a bandwidth that keeps the baseband row, or more output current, which gave back 1.7 of the 3.7 dB in the runs above. The blocker row of the project's own stays in signoff/pending with its figure.

First-cut targets not met
-------------------------

The architecture's first-cut targets are met where the table below does not list them. Every binding row of the specification is met on the extracted core at the four corners. Figures come from `signoff sim` runs at one corner each, or from private runs of one block where noted.

.. list-table::
   :header-rows: 1

   * - Target
     - Reached
     - Change and reason
   * - OTA e_n 1.05 nV/rtHz at tt, 1.25 at ss_hot
     - 1.26 and 1.47 (OTA alone, schematic, .noise, before the bias went to 48 uA)
     - The pair is 4800 um by 0.6 um at 2.9 mA. More width or current costs power that the 12 mW row leaves no room for (10.52 mW at tt on the extracted core), and the noise row is met with 0.64 dB to spare at ss_hot.
   * - OTA DC gain 60 dB
     - 57 dB at tt, 52.8 dB at ss_hot (OTA alone, schematic)
     - Cascodes on the pair drains raised it from 42 dB. The residual offset and gain rows are met, so it was left there.
   * - GBW 100 MHz, Cc near 40 pF a side
     - about 86 MHz at tt with the load, Cc 33 pF
     - Both loops keep 71 deg or more at every corner with 33 pF on the extracted core.
   * - stretch noise figure 6 dB at tt
     - 7.07 dB estimate, extracted core
     - The OTA term (2.7 of F = 5.2) follows from the e_n above. 200 ohm of load degeneration gained 0.1 dB but moved the output common mode 9.7 mV at ss_hot.
   * - LO chain and final 2.0 mW
     - 2.74 mW at 915 MHz, tt, with the final inverters and the 76 um quad extracted (lo bench)
     - The drawn quad and final inverters added 0.29 mW of wiring and junction load, and widening the switches to 76 um about 0.15 mW more. Halving the cross-coupled inverters saved 0.05 mW. A smaller final stage saved 0.15 mW on the schematic but gave 62 to 66 ps edges.
   * - LO edges under 60 ps into the quad gates
     - 68.7 ps at tt in the whole LO path, 64 to 81 ps from the final inverters alone over the corners (extracted, 75 to 93 ps with wire resistance)
     - The wiring of the drawn quad and inverters and the 76 um switch gates slowed the 59 ps of the schematic. The crossing row of the final inverters is met.
   * - LO crossing at or below about 1.0 V
     - 0.96 V at tt and ss_hot on the extracted final inverters, 1.08 V in one of 12 mismatch samples on the schematic
     - Lowering it further costs duty at ss_cold, which is 48.8%.
   * - CPU of chain (6 min) and trim (2.5 min) per run
     - chain 317 s of analysis a run, trim 61 s a sample, rx 108 s (clean-clone run of 82bbc72, extracted core, eight runs sharing the machine)
     - chain runs popmix_cal as XSPICE gates at the usual truncation tolerance and 3.9 us of its 7.7 us with the LO static, trim's segments are 200 ns and settled by extrapolation, its comparator search has 6 trials, and the comparator and DAC faults run on short benches. The whole CI run is recorded in the README.
