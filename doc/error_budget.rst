Error budget
============

The mixer relations
-------------------

The quad is treated as ideal switches of resistance Rsw driven by a 50% LO, so that at every instant one pair conducts and the commutating wave s(t) is +1 or -1. The source has EMF v_s and differential resistance Ra, and the loop through the conducting pair has R = Ra + 2Rsw. With a baseband capacitor large enough to hold v_bb over an LO period, the current delivered to the baseband is

.. math::

   i_{bb}(t) = s(t)\,\frac{v_s(t) - s(t)\,v_{bb}}{R} = \frac{s(t)\,v_s(t)}{R} - \frac{v_{bb}}{R}

because s(t)^2 = 1. The fundamental of s(t) has amplitude 4/pi, so for a tone 1 MHz above the LO the average of s(t) v_s(t) is (2/pi) v_s at the IF. The baseband therefore sees a Thevenin source of (2/pi) v_s behind R.

The port current at the RF tone is (v_s - (2/pi) v_bb)/R, because s(t) v_bb places (2/pi) v_bb at both f_LO + f_IF and f_LO - f_IF. With a baseband resistance RB (the differential input resistance of the transimpedance stage), v_bb = (2/pi) v_s RB/(R + RB), and the port impedance seen from the source is

.. math::

   Z_{in} + R_a = \frac{R\,(R + R_B)}{R + (1 - \alpha) R_B}, \qquad \alpha = \frac{4}{\pi^2}

This is the same as the shunt form

.. math::

   R_{in} = 2R_{sw} + R_{sh} \parallel \alpha R_B, \qquad R_{sh} = (R_a + 2R_{sw})\,\frac{\alpha}{1 - \alpha}

For one tone into this one-channel mixer alpha is 4/pi^2 (0.405), because the current at the image frequency flows back into the source and is lost there, so Rsh = 0.68(Ra + 2Rsw). For a coherent pair of tones at f_LO + f_IF and f_LO - f_IF the image current is part of the signal, the fundamental carries twice the power, and alpha becomes 8/pi^2 (0.81). That is the specification's form, Rsh = 4.28(Ra + 2Rsw) with 8/pi^2 on RB, and it is also the one-tone result of a four-phase 25% I/Q mixer. A purely capacitive baseband (RB infinite) gives Rin = 0.68 Ra + 3.4 Rsw for one tone and 4.3 Ra + 10.6 Rsw for two.

The S11 row uses one tone, so the one-tone form applies. The match then comes from Rsw and from the small, inductive RB of the transimpedance stage, RB = Rf_diff/(1 + A), which is about j20 ohm at 1 MHz with 100 MHz of GBW.

Conversion gain
---------------

With the OTA ideal the baseband current (2/pi) v_s/(R + RB) flows through Rf_diff, so

.. math::

   \frac{v_{out}}{v_{port}} = \frac{2}{\pi}\,\frac{R_{f,diff}}{|R + R_B|}\cdot\frac{|Z_{in} + R_a|}{|Z_{in}|}

where the last factor turns the EMF into the port voltage.

Noise factor
------------

The estimate used for sizing is

.. math::

   F = 1 + \left(\frac{1}{\alpha_2} - 1\right) + \frac{2R_{sw}}{\alpha_2 R_a}\frac{T}{T_0} + \frac{|R + R_B|^2}{\alpha_2 R_a R_{f,diff}}\frac{T}{T_0} + \frac{e_n^2\,|1 + (R + R_B)/R_{f,diff}|^2}{\alpha_2\,4kT_0R_a} + F_{DAC}

with alpha_2 = 8/pi^2, a double-sideband figure. The terms are the source's noise at the LO harmonics (0.23), the switches, Rf, the OTA and the trim DAC. The noise bench computes the same quantity from .noise on the on-state network, F = S_out/(alpha_2 4kT_0 Ra G^2), with the source resistor held at 290 K and G the on-state gain from the source EMF to the output taken from .ac in the same deck. ngspice has no periodic noise analysis, so every noise figure of popmix is an estimate and is labelled as one.

Figures at typical
------------------

The relations are evaluated with the typical figures of the first-cut circuit: Rsw = 21.6 ohm (a DC sweep of one switch at vgs = vdd - 0.5 V), Ra = 50 ohm, Rf_diff = 2 kohm, and RB = Rf_diff/(1 + A) = 0.3 + j23.3 ohm at 1 MHz from a loaded GBW of about 86 MHz. e_n = 1.26 nV/rtHz is the OTA's differential input noise at 1 MHz from a .noise run of the OTA alone at tt, and the trim DAC term is taken as 0.1. The ngspice figures come from the rx and noise benches of `signoff run signoff/popmix.toml` at tt, on the schematic, with the LO at 915 MHz. The capacitive-baseband figure comes from the rx_capacitive bench (`make budget`), which drives the receiver's LO path and quad into the two 20 pF baseband capacitors alone, with no OTA and no Rf.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - One tone (4/pi^2)
     - Two tones (8/pi^2)
     - ngspice
   * - Rsh, ohm
     - 63.5
     - 399
     -
   * - Rin at the tone, ohm
     - 44.7 + j9.2
     - 44.3 + j18.8
     -
   * - S11, dB
     - -19.0
     - -13.8
     - -21.5
   * - Rin with a capacitive baseband only, ohm
     - 107
     - 442
     -
   * - S11 with a capacitive baseband only, dB
     - -8.8
     - -2.0
     - -6.35
   * - conversion gain, dB
     - 28.8
     - 28.4
     - 27.3

The single-tone form lies within 2.5 dB of ngspice for S11, and the two-tone form misses it by nearly 8 dB, so the design is sized from the single-tone form. The two forms differ far more when RB is large. With a capacitive baseband alone ngspice gives -6.35 dB, near the single-tone -8.8 dB and far from the two-tone -2.0 dB. ngspice shows a higher Rin than the relation there, and a conversion gain 1.5 dB below it with the OTA in place. The relations assume instant switching, while the LO edges at the quad gates take about 60 ps of each 546 ps half period at tt. Whether the edges account for both differences was not simulated on its own.

The double-sideband noise figure from the relation is 7.2 dB at tt, against 7.10 dB from the noise bench (an estimate too). The terms are 0.23 for the source's noise at the LO harmonics, 1.10 for the switches, 0.12 for Rf, 2.68 for the OTA and 0.1 for the DAC, so F = 5.24. The OTA term is the largest, because the input pair reached 1.26 nV/rtHz against the first-cut target of 1.05.

