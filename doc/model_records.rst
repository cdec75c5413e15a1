Model records
=============

This file is written by tools/model_records.tcl (`make model-records`) and is not edited by hand. Every figure below comes from the real-number model, model/popmix_model.sv, with the typical parameters of model/popmix_model_tt.args, which `make model-args` takes from the model bench at tt on the extracted core. These records are too long for the continuous integration, which runs the short forms in the model bench (two tones) and the trim_sweep bench (calibration over 13 offsets).

Two-tone sweep
--------------

Two tones of equal available power at 1.0 and 1.2 MHz from the LO, 20 us windows, third-order products at 0.8 and 1.4 MHz, the noise floor read in the empty bin at 1.7 MHz. The IIP3 column is the level plus half the distance from the fundamental to the products. Where the products lie within 20 dB of the floor the IIP3 is not meaningful, and the slope column shows it.

.. list-table::
   :header-rows: 1

   * - Tone level, dBm
     - Fundamental, dBV
     - IM3, dBV
     - Floor, dBV
     - IM3 above floor, dB
     - IIP3, dBm
     - IM3 slope, dB/dB
   * - -45.0
     - -26.97
     - -94.36
     - -95.83
     - 1.5
     - -11.31
     - 
   * - -42.5
     - -24.47
     - -105.17
     - -106.19
     - 1.0
     - -2.15
     - -4.33
   * - -40.0
     - -21.97
     - -95.02
     - -99.70
     - 4.7
     - -3.48
     - 4.06
   * - -37.5
     - -19.47
     - -94.20
     - -105.03
     - 10.8
     - -0.14
     - 0.33
   * - -35.0
     - -16.98
     - -94.04
     - -112.09
     - 18.1
     - 3.53
     - 0.06
   * - -32.5
     - -14.48
     - -84.25
     - -100.54
     - 16.3
     - 2.38
     - 3.92
   * - -30.0
     - -11.98
     - -76.97
     - -105.30
     - 28.3
     - 2.49
     - 2.91
   * - -27.5
     - -9.50
     - -69.43
     - -96.61
     - 27.2
     - 2.47
     - 3.02
   * - -25.0
     - -7.02
     - -61.74
     - -99.26
     - 37.5
     - 2.36
     - 3.08
   * - -22.5
     - -4.55
     - -54.28
     - -100.88
     - 46.6
     - 2.36
     - 2.98
   * - -20.0
     - -2.12
     - -46.83
     - -100.65
     - 53.8
     - 2.35
     - 2.98
   * - -17.5
     - 0.26
     - -39.32
     - -102.14
     - 62.8
     - 2.29
     - 3.00
   * - -15.0
     - 2.54
     - -31.82
     - -102.73
     - 70.9
     - 2.18
     - 3.00
   * - -12.5
     - 4.65
     - -24.33
     - -109.43
     - 85.1
     - 1.99
     - 3.00
   * - -10.0
     - 6.39
     - -16.82
     - -103.90
     - 87.1
     - 1.61
     - 3.00

Long spectrum
-------------

Output spectrum with two tones of -25 dBm each at 1.0 and 1.2 MHz, 200 us sampled every 5 ns, in 50 kHz bins up to 5 MHz. Bins under -120 dBV are left out.

.. list-table::
   :header-rows: 1

   * - Frequency, MHz
     - Output, dBV
   * - 0.05
     - -114.54
   * - 0.10
     - -106.56
   * - 0.15
     - -114.63
   * - 0.20
     - -94.03
   * - 0.25
     - -107.75
   * - 0.30
     - -106.52
   * - 0.35
     - -109.36
   * - 0.45
     - -108.75
   * - 0.50
     - -112.84
   * - 0.60
     - -108.88
   * - 0.65
     - -118.28
   * - 0.70
     - -104.31
   * - 0.75
     - -112.58
   * - 0.80
     - -61.69
   * - 0.85
     - -112.81
   * - 1.00
     - -6.92
   * - 1.05
     - -115.27
   * - 1.10
     - -112.42
   * - 1.15
     - -113.19
   * - 1.20
     - -7.12
   * - 1.30
     - -108.56
   * - 1.35
     - -111.80
   * - 1.40
     - -61.89
   * - 1.45
     - -112.36
   * - 1.60
     - -113.97
   * - 1.65
     - -108.90
   * - 1.70
     - -114.99
   * - 1.75
     - -103.44
   * - 1.80
     - -116.34
   * - 1.85
     - -112.38
   * - 1.90
     - -109.93
   * - 1.95
     - -119.66
   * - 2.00
     - -97.64
   * - 2.05
     - -113.04
   * - 2.10
     - -112.98
   * - 2.15
     - -109.36
   * - 2.20
     - -93.52
   * - 2.25
     - -107.90
   * - 2.30
     - -109.82
   * - 2.35
     - -114.26
   * - 2.40
     - -100.26
   * - 2.45
     - -106.77
   * - 2.50
     - -116.18
   * - 2.55
     - -109.95
   * - 2.60
     - -110.33
   * - 2.65
     - -111.56
   * - 2.70
     - -107.36
   * - 2.75
     - -114.51
   * - 2.85
     - -104.19
   * - 2.90
     - -111.61
   * - 2.95
     - -109.70
   * - 3.00
     - -71.08
   * - 3.05
     - -118.93
   * - 3.10
     - -116.84
   * - 3.15
     - -110.65
   * - 3.20
     - -61.72
   * - 3.30
     - -106.92
   * - 3.35
     - -119.63
   * - 3.40
     - -61.90
   * - 3.45
     - -113.64
   * - 3.50
     - -118.46
   * - 3.55
     - -110.13
   * - 3.60
     - -71.75
   * - 3.70
     - -108.79
   * - 3.75
     - -109.67
   * - 3.80
     - -111.29
   * - 3.85
     - -110.70
   * - 4.00
     - -119.08
   * - 4.05
     - -110.22
   * - 4.10
     - -109.41
   * - 4.15
     - -113.74
   * - 4.20
     - -110.80
   * - 4.25
     - -113.95
   * - 4.30
     - -117.51
   * - 4.35
     - -111.36
   * - 4.45
     - -113.34
   * - 4.60
     - -119.83
   * - 4.80
     - -112.41
   * - 4.90
     - -113.44
   * - 4.95
     - -115.12

Calibration over many offsets
-----------------------------

The search by popmix_cal on the model, from reset, against 241 offsets at the OTA input from -12.0 to 12.0 mV. 12 runs left more than 2.0 mV, and 55 ended with cal_sat high. Where cal_sat stayed low the worst residual was 0.276 mV. The table lists every run that left more than 2.0 mV or raised cal_sat.

.. list-table::
   :header-rows: 1

   * - Offset, mV
     - Code
     - cal_sat
     - Residual, mV
     - Time from cal_en, us
   * - -12.00
     - 63
     - 1
     - -2.524
     - 3.325
   * - -11.90
     - 63
     - 1
     - -2.424
     - 3.325
   * - -11.80
     - 63
     - 1
     - -2.322
     - 3.325
   * - -11.70
     - 63
     - 1
     - -2.225
     - 3.325
   * - -11.60
     - 63
     - 1
     - -2.124
     - 3.325
   * - -11.50
     - 63
     - 1
     - -2.024
     - 3.325
   * - -11.40
     - 63
     - 1
     - -1.923
     - 3.325
   * - -11.30
     - 63
     - 1
     - -1.823
     - 3.325
   * - -11.20
     - 63
     - 1
     - -1.724
     - 3.325
   * - -11.10
     - 63
     - 1
     - -1.625
     - 3.325
   * - -11.00
     - 63
     - 1
     - -1.523
     - 3.325
   * - -10.90
     - 63
     - 1
     - -1.423
     - 3.325
   * - -10.80
     - 63
     - 1
     - -1.322
     - 3.325
   * - -10.70
     - 63
     - 1
     - -1.223
     - 3.325
   * - -10.60
     - 63
     - 1
     - -1.125
     - 3.325
   * - -10.50
     - 63
     - 1
     - -1.024
     - 3.325
   * - -10.40
     - 63
     - 1
     - -0.924
     - 3.325
   * - -10.30
     - 63
     - 1
     - -0.824
     - 3.325
   * - -10.20
     - 63
     - 1
     - -0.724
     - 3.325
   * - -10.10
     - 63
     - 1
     - -0.624
     - 3.325
   * - -10.00
     - 63
     - 1
     - -0.523
     - 3.325
   * - -9.90
     - 63
     - 1
     - -0.423
     - 3.325
   * - -9.80
     - 63
     - 1
     - -0.322
     - 3.325
   * - -9.70
     - 63
     - 1
     - -0.222
     - 3.325
   * - -9.60
     - 63
     - 1
     - -0.122
     - 3.325
   * - -9.50
     - 63
     - 1
     - -0.024
     - 3.325
   * - 9.20
     - 0
     - 1
     - -0.277
     - 3.325
   * - 9.30
     - 0
     - 1
     - -0.177
     - 3.325
   * - 9.40
     - 0
     - 1
     - -0.075
     - 3.325
   * - 9.50
     - 0
     - 1
     - 0.024
     - 3.325
   * - 9.60
     - 0
     - 1
     - 0.123
     - 3.325
   * - 9.70
     - 0
     - 1
     - 0.221
     - 3.325
   * - 9.80
     - 0
     - 1
     - 0.322
     - 3.325
   * - 9.90
     - 0
     - 1
     - 0.423
     - 3.325
   * - 10.00
     - 0
     - 1
     - 0.522
     - 3.325
   * - 10.10
     - 0
     - 1
     - 0.624
     - 3.325
   * - 10.20
     - 0
     - 1
     - 0.724
     - 3.325
   * - 10.30
     - 0
     - 1
     - 0.823
     - 3.325
   * - 10.40
     - 0
     - 1
     - 0.923
     - 3.325
   * - 10.50
     - 0
     - 1
     - 1.023
     - 3.325
   * - 10.60
     - 0
     - 1
     - 1.124
     - 3.325
   * - 10.70
     - 0
     - 1
     - 1.223
     - 3.325
   * - 10.80
     - 0
     - 1
     - 1.324
     - 3.325
   * - 10.90
     - 0
     - 1
     - 1.423
     - 3.325
   * - 11.00
     - 0
     - 1
     - 1.523
     - 3.325
   * - 11.10
     - 0
     - 1
     - 1.625
     - 3.325
   * - 11.20
     - 0
     - 1
     - 1.723
     - 3.325
   * - 11.30
     - 0
     - 1
     - 1.824
     - 3.325
   * - 11.40
     - 0
     - 1
     - 1.925
     - 3.325
   * - 11.50
     - 0
     - 1
     - 2.022
     - 3.325
   * - 11.60
     - 0
     - 1
     - 2.124
     - 3.325
   * - 11.70
     - 0
     - 1
     - 2.224
     - 3.325
   * - 11.80
     - 0
     - 1
     - 2.324
     - 3.325
   * - 11.90
     - 0
     - 1
     - 2.423
     - 3.325
   * - 12.00
     - 0
     - 1
     - 2.523
     - 3.325
