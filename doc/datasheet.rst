popmix datasheet
================

popmix is a mixer-first receive front end for the 902 to 928 MHz ISM band on SKY130. A 50 ohm differential antenna port drives a double-balanced passive mixer of four nfet_01v8 switches directly, with no LNA. A fully differential two-stage Miller OTA with resistive feedback turns the down-converted current into a differential baseband voltage at a 1 MHz IF. At start-up a successive-approximation search (popmix_cal, synthesisable SystemVerilog) drives a 6-bit push-pull current trim DAC at the OTA inputs until a StrongARM comparator on the outputs flips, which cancels the DC offset with the LO running. One baseband channel is provided.

The switch quad, the final LO inverters and the OTA are drawn. Every figure below names the run that produced it and whether it comes from the extracted core (those three blocks from their layout, the rest as schematic with estimated wire loads), the schematic or the real-number model.

Block diagram
-------------

::

   lo_in_p/n --> lo_chain --> lo_final --> lop, lon (switch gates)
                                                 |
   rfp, rfn --------------------------------> switch_quad --> bbp, bbn --+-- C_BB to vss
                                                                          |
                            trim_dac (push-pull current) -----------------+--> ota (+CMFB) --> outp, outn
                                 ^                                        |      Rf || Cf        |
                                 | trim[5:0], trim_refresh                +-------/\/\-----------+
   clk 20 MHz --> popmix_cal (SAR) <-- cmp <-- comparator <-----------------------------------+
                                 |  cmp_clk (strobe, during a search) ----^
                                 | cal_done, cal_sat   bias: 50 uA from outside, vcm = 5/18 vdd

Ports
-----

popmix (analog, cells/popmix.spice):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfp, rfn
     - in
     - RF port, 50 ohm differential. The DC level comes from the baseband through the switches, so the antenna side must be AC coupled.
   * - lo_in_p, lo_in_n
     - in
     - LO, differential CMOS clock from 0 to vdd, 902 to 928 MHz
   * - outp, outn
     - out
     - baseband output, common mode vcm (5/18 of vdd, 0.5 V at 1.8 V)
   * - trim0 to trim5
     - in
     - trim code, from popmix_cal
   * - trim_refresh
     - in
     - high closes the bypass of the trim DAC's gate filters, from popmix_cal for the first 16 clocks of every search
   * - cmp_clk
     - in
     - comparator strobe, from popmix_cal, running only during a search
   * - cmp
     - out
     - comparator decision, high when outp is above outn, valid from a few ns after each rising edge of cmp_clk
   * - ibias
     - in
     - bias current, 50 uA sourced into the pin
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

popmix_cal (logic, rtl/popmix_cal.sv):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 20 MHz clock
   * - rst_n
     - in
     - reset, asserted asynchronously, released synchronously
   * - cal_en
     - in
     - a rising edge starts a search, a falling edge aborts it and holds the code
   * - cmp
     - in
     - comparator decision from popmix
   * - trim[5:0]
     - out
     - trim code, 32 after reset
   * - cal_done
     - out
     - high from the end of a search until the next one starts
   * - cal_sat
     - out
     - raised with cal_done when every decision went the same way, so the offset may lie beyond the trim range
   * - cmp_clk
     - out
     - comparator strobe: clk gated by an enable registered on the falling edge of clk, running from the start of a search through its last decision and low otherwise
   * - trim_refresh
     - out
     - high for the first 16 clocks of a search with the trim at mid-code, low otherwise

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 1.71 to 1.89 V
   * - temperature
     - -40 to 85 C
   * - LO frequency
     - 902 to 928 MHz, 50% duty, edges of 50 ps through 50 ohm (as characterised)
   * - IF
     - characterised at 1 MHz
   * - bias current
     - 50 uA
   * - popmix_cal clock
     - 20 MHz

Characterisation corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, high passives), ss_hot (1.71 V, 85 C, high passives) and ff_cold (1.89 V, -40 C, low passives).

Key parameters
--------------

Every figure comes from the whole `.ci/run` on a clean clone of commit 166116c, except the rows marked make linearity, which come from `make linearity` on the same commit (Linearity records). Min and max are taken over the four corners, and over the LO frequencies and the 8 mismatch samples where a row has them. Typ is the tt figure, at 915 MHz where the row has LO frequencies and the mean of the samples where it has samples. Extracted core means the switch quad, the final LO inverters and the OTA from their extracted layout with the other blocks as schematic, and model means the real-number model with its parameters taken at the same corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions
     - Source
   * - Conversion gain, port voltage to differential output, 1 MHz IF
     - 27.03
     - 28.95
     - 31.74
     - dB
     - 902, 915 and 928 MHz, four corners
     - extracted core
   * - S11 at the RF tone, LO running
     - -23.15
     - -23.11
     - -11.42
     - dB
     - 902, 915 and 928 MHz, four corners
     - extracted core
   * - Supply power, LO running
     - 10.61
     - 10.65
     - 10.69
     - mW
     - tt, 902 to 928 MHz
     - extracted core
   * - Baseband -3 dB bandwidth
     - 2.252
     - 2.857
     - 3.904
     - MHz
     - on-state network, gain from the 50 ohm source's EMF
     - extracted core
   * - DSB noise figure at 1 MHz, estimate
     - 5.80
     - 7.28
     - 8.47
     - dB
     - on-state network, source at 290 K, the quad's wiring resistance added
     - extracted core
   * - SSB noise figure of the one channel at 1 MHz, estimate
     - 8.81
     - 10.29
     - 11.49
     - dB
     - the DSB figure plus 3.01 dB, because one channel at a 1 MHz IF folds the image noise onto the wanted signal
     - extracted core
   * - OTA differential loop phase margin
     - 105.5
     - 105.6
     - 110.5
     - deg
     - LO static with one switch pair on, 50 ohm source
     - extracted core
   * - OTA common-mode loop phase margin
     - 72.0
     - 75.5
     - 82.1
     - deg
     - LO static with one switch pair on, 50 ohm source
     - extracted core
   * - OTA differential loop phase margin, LO stopped
     - 65.2
     - 66.0
     - 81.7
     - deg
     - LO static, port coupled through 100 pF
     - extracted core
   * - OTA common-mode loop phase margin, LO stopped
     - 71.3
     - 74.7
     - 81.5
     - deg
     - LO static, port coupled through 100 pF
     - extracted core
   * - Start-up settling, trim DAC included
     - 463
     - 571
     - 737
     - ns
     - 1 us supply and bias ramp
     - extracted core
   * - Offset before trim at the OTA input, zero trim current
     - 0.013
     - 0.141
     - 0.422
     - mV
     - 8 mismatch samples a corner, LO running
     - extracted core
   * - Residual offset after trim at the OTA input
     - 0.006
     - 0.117
     - 0.424
     - mV
     - 8 mismatch samples a corner, LO running
     - extracted core
   * - Conversion gain after calibration from a supply ramp
     - 27.05
     - 28.91
     - 31.80
     - dB
     - 915 MHz, whole receiver with popmix_cal
     - extracted core
   * - Calibration time from cal_en
     - 3.325
     - 3.325
     - 3.325
     - us
     - 20 MHz clock
     - model
   * - Calibration time from cal_en, logic bench
     - 
     - 3.350
     - 
     - us
     - 20 MHz clock
     - logic in Icarus
   * - Trim DAC total error at the first decision after a supply dip
     - 0.107
     - 0.107
     - 0.211
     - uA
     - vdd at 1.0 V for 2 us, search started 2 us after the return
     - extracted core
   * - Output common mode, peak to peak after calibration
     - 2.37
     - 2.98
     - 3.94
     - mV
     - -40 dBm tone on, strobe stopped
     - extracted core
   * - Wanted gain lost to a -10 dBm blocker 20 MHz above the LO
     - 3.50
     - 4.04
     - 4.86
     - dB
     - wanted tone -40 dBm, 915 MHz
     - extracted core
   * - Model gain less transistor gain, magnitude
     - 0.017
     - 0.017
     - 0.112
     - dB
     - 915 MHz, 1 MHz IF
     - model against extracted core
   * - In-band IIP3 on the model
     - -1.91
     - -1.26
     - -0.32
     - dBm
     - two tones at 1.0 and 1.2 MHz IF, -43 and -38 dBm
     - model
   * - Model IIP3 less transistor IIP3 on the on-state network, magnitude
     - 0.005
     - 0.008
     - 0.011
     - dB
     - LO static, two tones at 1.0 and 1.2 MHz, -43 and -38 dBm
     - model against extracted core
   * - Residual after the search, offsets from -6 to 6 mV
     - 0.193
     - 0.265
     - 0.291
     - mV
     - 13 offsets at the OTA input, trim_sweep bench
     - model
   * - In-band IIP3 on transistors
     - -2.70
     - -1.34
     - -1.34
     - dBm
     - two tones 1.0 and 1.2 MHz above a 915 MHz LO at -40 dBm each, tt and ss_hot
     - extracted core, make linearity
   * - Input 1 dB compression point
     - -19.3
     - -19.3
     - -18.5
     - dBm
     - one tone 1 MHz above a 915 MHz LO, tt and ss_hot
     - extracted core, make linearity
   * - Blocker 1 dB desensitisation point, 20 MHz above the LO
     - -16.7
     - -16.7
     - -16.2
     - dBm
     - wanted tone -40 dBm, 915 MHz, tt and ss_hot
     - extracted core, make linearity
   * - Blocker 1 dB desensitisation point, 50 MHz above the LO
     - -14.1
     - -14.1
     - -13.9
     - dBm
     - wanted tone -40 dBm, 915 MHz, tt and ss_hot
     - extracted core, make linearity

The bandwidth is taken on the gain from the source's EMF. The gain from the port voltage falls faster with the IF, because the port voltage rises as the baseband's input impedance grows.

The noise figure is an estimate from .noise on the on-state network (one switch pair held on, the source at 290 K) with the switch term, because ngspice has no periodic noise analysis. The quad's wiring and contact resistance (6.86 ohm a switch from its extraction with resistance) is placed in series with each conducting switch. popmix has one baseband channel, so with the LO 1 MHz from the wanted signal the image band folds onto it, and the single-sideband figure of the channel is 3 dB above the DSB figure. The loop margins with the LO running loads are taken with the LO static and one switch pair on, the 50 ohm source coupled through 318 nF, and the LO-stopped margins with the port coupled through the 100 pF of the application circuit, where the OTA's inputs see only capacitance. The in-band IIP3, compression and blocker figures on transistors come from the two_tone, rx and blocker benches with the LO running. The model's IIP3 uses a third-order term from a two-tone on the on-state network on transistors (LO static, one switch pair on) and an output limit from a static sweep of that network past the clip, both at the same corner. The on-state network's gain from the source is about 4 dB above the mixing gain, so its IIP3 lies about 4 dB lower, and model_iip3_agreement compares the model and the transistors on that network. At the compression point the outputs clip near 0.9 V differential, so compression sets in well below the level that the IIP3 would suggest for a cubic. With a blocker at the 20 MHz 1 dB point the outputs stay between 0.30 and 0.72 V (tt, -15 dBm), and the loss arises in the OTA's first stage, which sees the blocker across its inputs (65 mV at -15 dBm, 126 mV at -10 dBm at tt). Linearity records holds every level of these sweeps.

The model's longer records, a two-tone sweep from -45 to -10 dBm, a 200 us output spectrum and calibration against 241 offsets (at tt the search ends at code 0 or 63 with cal_sat high beyond +9.2 and -9.5 mV at the OTA input, and leaves more than 2 mV beyond about 11.5 mV of either sign), are kept in Model records.

Calibration sequence
--------------------

1. Apply vdd and the 50 uA bias. The trim DAC's gate filters are bypassed by a power-on delay for the first 0.8 to 1.1 us, and the receiver settles within the start-up time above, trim DAC included.
2. Release rst_n. trim is 32, cal_done and cal_sat are low.
3. Start the LO and raise cal_en at least 2 us after the supply ramp. Keep the RF port free of signals in the band during the search, because a tone at the IF reaches the comparator and decides its trials. cal_en is synchronised in two clocks. trim_refresh is then high for 16 clocks with the trim at mid-code, which settles the trim DAC's gate filters even after a supply dip. The search then tries each bit from the MSB, holds it for eight clocks and keeps or clears it from the comparator's decision. Each decision is strobed 350 ns after its trial code is set. On the real-number model a 16-code step is then within 0.024 LSB of its final value with the tt parameters and 0.082 LSB with the ss_hot ones. cmp_clk runs from the start of the search through its last decision and stays low otherwise. cal_done rises 67 clocks (3.35 us at 20 MHz) after the edge that took cal_en high.
4. Read cal_sat with cal_done. A high cal_sat means that the offset may lie beyond the trim range.
5. Keep cal_en high to hold the code. A falling cal_en aborts a search and holds the code reached so far. A new rising edge starts a new search from code 32. If cal_en is already high when rst_n is released, a search starts without a new edge.

A supply dip does not run the power-on delay again, and the trim DAC's filters would take about 10 us to recover from it. The refresh at the start of every search settles them, so a search may start 2 us after the supply has returned, as after power-up.

Application circuit
-------------------

The RF port is AC coupled to the antenna or balun. Use 100 pF in series with each side of the port. The LO-stopped loop margin is lowest on fast silicon at 85 C, and 220 pF a side takes it below 55 degrees there. The characterisation uses these capacitors with a 50 ohm differential source, and they pass the RF band with 1.7 ohm of reactance a side. The LO comes from a differential CMOS clock with 50 ps edges through 50 ohm. The bias is a 50 uA current into ibias. The outputs are loaded in the characterisation only by the on-chip comparator. The trim code, trim_refresh and cmp_clk go directly from popmix_cal to popmix.

Plots
-----

The plots are drawn by tools/datasheet_plots.tcl from the run named in each of them (`make datasheet-plots`).

.. image:: datasheet_gain_s11.png

.. image:: datasheet_if_response.png

.. image:: datasheet_noise.png

.. image:: datasheet_calibration.png

.. image:: popmix_switch_quad.png

.. image:: popmix_lo_final.png

.. image:: popmix_ota.png

What is not signed off
----------------------

- The noise figures are estimates from .noise on the on-state network, not a periodic noise analysis. The stretch goal of 6 dB at tt is missed (7.28 dB).
- The receiver's benches simulate the drawn cells with capacitance only. The quad and the final inverters meet their own rows with wire and contact resistance (32.49 ohm at ss_hot against 35 ohm, 0.981 V at tt against 1.0 V), and the noise estimate adds the quad's wiring resistance.
- The LO chain, baseband passives, trim DAC, comparator and bias are not drawn. They are simulated as schematics with estimated wire loads.
- The in-band IIP3 is below 0 dBm on transistors and on the model, and a -10 dBm blocker 20 MHz above the LO takes 3.5 to 4.9 dB off the wanted gain against the 1 dB target. Both are listed in signoff/pending, and the design notes record the attempts to raise them. Compression, the two-tone IIP3 on transistors and the blocker sweeps were run at tt and ss_hot only.
- popmix_cal goes through the kit's stock OpenROAD flow with zero routing violations, zero errors in Magic's full DRC of the routed GDS and non-negative slack at slow and fast with a 5% derate. LVS of its GDS is not judged, because the flow's own LVS step fails as installed. The routed netlist passes the logic benches with the kit's functional cell models, without timing.
- The outputs were not characterised with any load beyond the comparator.
- The crossed corners (ss and ff at the opposite supply, temperature and passive corners) were run outside the continuous integration and are recorded in the design notes.
