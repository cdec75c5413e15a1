Design notes
============

Each design failure met while building popmix is kept here with its cause and its fix, grouped by block.

Switch quad
-----------

Switch width
~~~~~~~~~~~~

The first cut of 50 um gave Rsw = 27.6 ohm at tt (dc sweep at vgs 1.3 V, body at 0), 25% above the first-cut target of 22 ohm in the architecture, because the threshold with 0.5 V of body bias sits higher than that target assumed at this length. That costs about 0.3 in F at tt. Widened to 64 um: 21.6 ohm at tt, 32.3 at ss_hot, 25.1 at ss_cold and 11.9 at ff_cold.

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

LO path, trim DAC and comparator
--------------------------------

LO final stage edges
~~~~~~~~~~~~~~~~~~~~
The first final inverters (16 um n, 32 um p) gave 84 ps rising edges into the quad gates at tt against 60 ps. Each phase carries two 64 um switch gates and the wire, about 160 fF, so the final stage was widened to 24/64 um with a 6/16 um phase driver, which gives 59 ps.

Trim DAC switch length
~~~~~~~~~~~~~~~~~~~~~~
The first DAC netlist used pfet_01v8_lvt steering switches at l 0.15 um and ngspice found no model for them. The lvt PMOS bins of the PDK start at l 0.35 um, so the switches use that length.

Comparator offset search step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 100 ps maximum time step the offset search reported 3.8 mV on a comparator without mismatch. The truncation error during regeneration is not symmetric, so the bench limits the step to 20 ps, which brings the nominal offset under 0.01 mV.

Comparator offset from the latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first StrongARM (12/0.5 um lvt pair, pfet_01v8 latch devices, wide clocked tail) gave 6.7 mV sigma in 20 samples, and a larger pair made it worse. The pfet_01v8 latch devices conduct only once p and q approach 1 V, when the input pair is already near triode, so their mismatch reached the input almost undivided. With lvt latch PMOS and a starved tail (3/0.5 um) the pair gains about 7 before the latch fires, and 30 samples give 1.9 mV sigma.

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

Mismatch draws follow the instance order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A kit transistor moved from second to first place in a deck received another mismatch draw, while changing its connections did not. Each deck of one trim sample therefore rebuilds the popmix body from cells/popmix.spice in the same order and only renames nodes (the OTA's bbp pin, the comparator inputs). The residual of the second transient agrees with the linear prediction from the first within 0.01 mV at the OTA input, which confirms that both transients see the same sample.

Tone extractor accepted coarse transient grids
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tone extractor accepted any grid with ten samples per RF period on average and no step above a quarter period. Linear interpolation scales a tone by about 1 - (pi h / T)^2 / 3 for a step h, which is 2 dB at a quarter period, so a coarse run could have passed with a wrong gain. The largest step is now a twentieth of the RF period (0.07 dB at most), which the receiver benches meet with their 25 ps maximum step.

First-cut targets not met
-------------------------

The architecture's first-cut targets are met where the table below does not list them. Every binding row of the specification is met on the schematic at the four corners. Figures come from `signoff sim` runs at one corner each, or from private runs of one block where noted.

.. list-table::
   :header-rows: 1

   * - Target
     - Reached
     - Change and reason
   * - OTA e_n 1.05 nV/rtHz at tt, 1.25 at ss_hot
     - 1.26 and 1.47 (OTA alone, .noise)
     - The pair is 4800 um by 0.6 um at 2.9 mA. More width or current costs power that the 12 mW row leaves little room for (10.6 mW at tt), and the noise row is met with 0.6 dB to spare at ss_hot.
   * - OTA DC gain 60 dB
     - 57 dB at tt, 52.8 dB at ss_hot (OTA alone)
     - Cascodes on the pair drains raised it from 42 dB. The residual offset and gain rows are met, so it was left there.
   * - GBW 100 MHz, Cc near 40 pF a side
     - about 86 MHz at tt with the load, Cc 33 pF
     - Both loops keep 64 deg or more at every corner with 33 pF.
   * - stretch noise figure 6 dB at tt
     - 7.10 dB estimate
     - The OTA term (2.7 of F = 5.2) follows from the e_n above. 200 ohm of load degeneration gained 0.1 dB but moved the output common mode 9.7 mV at ss_hot.
   * - LO chain and final 2.0 mW
     - 2.35 mW at 928 MHz, tt
     - The quad gates take 0.81 mW. A smaller final stage saved 0.15 mW but gave 62 to 66 ps edges.
   * - LO crossing at or below about 1.0 V
     - 0.96 V at ss_hot nominal, 1.08 V in one of 12 mismatch samples
     - Lowering it further costs duty at ss_cold, which is 48.8%.
   * - CPU of chain (6 min) and trim (2.5 min) per run
     - chain 12 to 15 min, trim 2.7 to 3.8 min
     - The LO needs about 45 to 95 accepted points per period whatever the maximum step. KLU in rx and chain saved 18%, while a larger maximum step and looser trtol saved nothing. The whole CI run takes 48 minutes against the 30-minute aim.
