Model records
=============

This file is written by tools/model_records.tcl (`make model-records`) and is not edited by hand. Every figure below comes from the real-number model, model/popmix_model.sv, with the typical parameters of model/popmix_model_tt.args, which `make model-args` takes from the model bench at tt on the extracted core. These records are too long for the continuous integration, which runs the short forms in the model bench (two tones) and the trim_sweep bench (calibration over 13 offsets).

Two-tone sweep
--------------

Two tones of equal available power at 1.0 and 1.2 MHz from the LO, 20 us windows, third-order products at 0.8 and 1.4 MHz, the noise floor read in the empty bin at 1.7 MHz. The IIP3 column is the level plus half the distance from the fundamental to the products. Where the products lie within 20 dB of the floor the IIP3 is not meaningful, and the slope column shows it.

Rows marked compressed lie at or above -22.7 dBm a tone, where the transistors' outputs compress by 1 dB. The model bench at tt finds that point on the static transfer of the on-state network swept past the clip (model_two_tone.sp) and carries its output, as the small-signal gain would give it, in +compression_v (0.633 V a tone). The level is that output less the model's small-signal gain in the first row. Above it the model's hard output limit stands in for the transistors' clipping, so neither the products nor the IIP3 of those rows describe the receiver.

.. list-table::
   :header-rows: 1

   * - Tone level, dBm
     - Fundamental, dBV
     - IM3, dBV
     - Floor, dBV
     - IM3 above floor, dB
     - IIP3, dBm
     - IM3 slope, dB/dB
     - Compressed
   * - -45.0
     - -26.29
     - -93.41
     - -95.31
     - 1.9
     - -11.44
     - 
     - 
   * - -42.5
     - -23.79
     - -101.49
     - -105.67
     - 4.2
     - -3.65
     - -3.23
     - 
   * - -40.0
     - -21.29
     - -92.29
     - -99.19
     - 6.9
     - -4.50
     - 3.68
     - 
   * - -37.5
     - -18.80
     - -88.77
     - -104.51
     - 15.7
     - -2.51
     - 1.41
     - 
   * - -35.0
     - -16.30
     - -84.65
     - -111.63
     - 27.0
     - -0.83
     - 1.65
     - 
   * - -32.5
     - -13.81
     - -76.26
     - -100.04
     - 23.8
     - -1.27
     - 3.35
     - 
   * - -30.0
     - -11.32
     - -68.84
     - -104.84
     - 36.0
     - -1.24
     - 2.97
     - 
   * - -27.5
     - -8.85
     - -61.32
     - -96.15
     - 34.8
     - -1.26
     - 3.01
     - 
   * - -25.0
     - -6.41
     - -51.34
     - -98.69
     - 47.4
     - -2.54
     - 3.99
     - 
   * - -22.5
     - -4.78
     - -27.99
     - -98.80
     - 70.8
     - -10.89
     - 9.34
     - compressed
   * - -20.0
     - -3.87
     - -20.55
     - -99.73
     - 79.2
     - -11.66
     - 2.97
     - compressed
   * - -17.5
     - -3.33
     - -16.74
     - -103.50
     - 86.8
     - -10.79
     - 1.52
     - compressed
   * - -15.0
     - -3.04
     - -15.06
     - -109.60
     - 94.5
     - -8.99
     - 0.67
     - compressed
   * - -12.5
     - -2.86
     - -14.02
     - -108.30
     - 94.3
     - -6.92
     - 0.42
     - compressed
   * - -10.0
     - -2.73
     - -13.14
     - -111.70
     - 98.6
     - -4.79
     - 0.35
     - compressed

Long spectrum
-------------

Output spectrum with two tones of -25 dBm each at 1.0 and 1.2 MHz, 200 us sampled every 5 ns, in 50 kHz bins up to 5 MHz. Bins under -120 dBV are left out.

.. list-table::
   :header-rows: 1

   * - Frequency, MHz
     - Output, dBV
   * - 0.05
     - -114.68
   * - 0.10
     - -106.41
   * - 0.15
     - -114.62
   * - 0.20
     - -62.97
   * - 0.25
     - -107.55
   * - 0.30
     - -105.84
   * - 0.35
     - -108.69
   * - 0.40
     - -63.60
   * - 0.45
     - -108.72
   * - 0.50
     - -112.13
   * - 0.60
     - -63.65
   * - 0.65
     - -119.57
   * - 0.70
     - -104.22
   * - 0.75
     - -111.57
   * - 0.80
     - -51.27
   * - 0.85
     - -113.15
   * - 0.95
     - -119.37
   * - 1.00
     - -6.32
   * - 1.05
     - -114.43
   * - 1.10
     - -112.92
   * - 1.15
     - -112.57
   * - 1.20
     - -6.51
   * - 1.30
     - -108.59
   * - 1.35
     - -111.76
   * - 1.40
     - -51.43
   * - 1.45
     - -112.60
   * - 1.50
     - -118.35
   * - 1.55
     - -119.62
   * - 1.60
     - -63.70
   * - 1.65
     - -109.00
   * - 1.70
     - -115.19
   * - 1.75
     - -102.98
   * - 1.80
     - -63.77
   * - 1.85
     - -112.25
   * - 1.90
     - -109.54
   * - 1.95
     - -118.26
   * - 2.00
     - -63.43
   * - 2.05
     - -113.21
   * - 2.10
     - -113.39
   * - 2.15
     - -109.58
   * - 2.20
     - -63.18
   * - 2.25
     - -107.31
   * - 2.30
     - -109.96
   * - 2.35
     - -114.07
   * - 2.40
     - -63.57
   * - 2.45
     - -106.02
   * - 2.50
     - -113.97
   * - 2.55
     - -109.74
   * - 2.60
     - -63.97
   * - 2.65
     - -110.51
   * - 2.70
     - -107.08
   * - 2.75
     - -113.69
   * - 2.80
     - -64.00
   * - 2.85
     - -103.71
   * - 2.90
     - -110.42
   * - 2.95
     - -108.90
   * - 3.00
     - -57.52
   * - 3.05
     - -117.04
   * - 3.10
     - -117.36
   * - 3.15
     - -109.70
   * - 3.20
     - -51.40
   * - 3.30
     - -105.81
   * - 3.35
     - -118.21
   * - 3.40
     - -51.55
   * - 3.45
     - -113.14
   * - 3.50
     - -117.53
   * - 3.55
     - -109.45
   * - 3.60
     - -57.93
   * - 3.70
     - -108.12
   * - 3.75
     - -109.47
   * - 3.80
     - -64.38
   * - 3.85
     - -110.30
   * - 4.00
     - -64.42
   * - 4.05
     - -110.19
   * - 4.10
     - -109.17
   * - 4.15
     - -113.79
   * - 4.20
     - -64.47
   * - 4.25
     - -112.55
   * - 4.30
     - -116.27
   * - 4.35
     - -110.93
   * - 4.40
     - -64.61
   * - 4.45
     - -112.36
   * - 4.50
     - -118.69
   * - 4.60
     - -64.71
   * - 4.65
     - -118.28
   * - 4.80
     - -64.76
   * - 4.90
     - -112.80
   * - 4.95
     - -115.17
   * - 5.00
     - -64.90

Calibration over many offsets
-----------------------------

The search by popmix_cal on the model, from reset, against 241 offsets at the OTA input from -12.0 to 12.0 mV. 24 runs left more than 2.0 mV, and 67 ended with cal_sat high. Where cal_sat stayed low the worst residual was 0.281 mV. The table lists every run that left more than 2.0 mV or raised cal_sat.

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
     - -3.187
     - 3.325
   * - -11.90
     - 63
     - 1
     - -3.087
     - 3.325
   * - -11.80
     - 63
     - 1
     - -2.985
     - 3.325
   * - -11.70
     - 63
     - 1
     - -2.888
     - 3.325
   * - -11.60
     - 63
     - 1
     - -2.787
     - 3.325
   * - -11.50
     - 63
     - 1
     - -2.687
     - 3.325
   * - -11.40
     - 63
     - 1
     - -2.586
     - 3.325
   * - -11.30
     - 63
     - 1
     - -2.486
     - 3.325
   * - -11.20
     - 63
     - 1
     - -2.387
     - 3.325
   * - -11.10
     - 63
     - 1
     - -2.288
     - 3.325
   * - -11.00
     - 63
     - 1
     - -2.186
     - 3.325
   * - -10.90
     - 63
     - 1
     - -2.086
     - 3.325
   * - -10.80
     - 63
     - 1
     - -1.985
     - 3.325
   * - -10.70
     - 63
     - 1
     - -1.886
     - 3.325
   * - -10.60
     - 63
     - 1
     - -1.788
     - 3.325
   * - -10.50
     - 63
     - 1
     - -1.687
     - 3.325
   * - -10.40
     - 63
     - 1
     - -1.587
     - 3.325
   * - -10.30
     - 63
     - 1
     - -1.487
     - 3.325
   * - -10.20
     - 63
     - 1
     - -1.387
     - 3.325
   * - -10.10
     - 63
     - 1
     - -1.287
     - 3.325
   * - -10.00
     - 63
     - 1
     - -1.186
     - 3.325
   * - -9.90
     - 63
     - 1
     - -1.086
     - 3.325
   * - -9.80
     - 63
     - 1
     - -0.986
     - 3.325
   * - -9.70
     - 63
     - 1
     - -0.885
     - 3.325
   * - -9.60
     - 63
     - 1
     - -0.785
     - 3.325
   * - -9.50
     - 63
     - 1
     - -0.687
     - 3.325
   * - -9.40
     - 63
     - 1
     - -0.587
     - 3.325
   * - -9.30
     - 63
     - 1
     - -0.487
     - 3.325
   * - -9.20
     - 63
     - 1
     - -0.388
     - 3.325
   * - -9.10
     - 63
     - 1
     - -0.287
     - 3.325
   * - -9.00
     - 63
     - 1
     - -0.187
     - 3.325
   * - -8.90
     - 63
     - 1
     - -0.086
     - 3.325
   * - 8.60
     - 0
     - 1
     - -0.214
     - 3.325
   * - 8.70
     - 0
     - 1
     - -0.114
     - 3.325
   * - 8.80
     - 0
     - 1
     - -0.014
     - 3.325
   * - 8.90
     - 0
     - 1
     - 0.087
     - 3.325
   * - 9.00
     - 0
     - 1
     - 0.188
     - 3.325
   * - 9.10
     - 0
     - 1
     - 0.287
     - 3.325
   * - 9.20
     - 0
     - 1
     - 0.386
     - 3.325
   * - 9.30
     - 0
     - 1
     - 0.486
     - 3.325
   * - 9.40
     - 0
     - 1
     - 0.588
     - 3.325
   * - 9.50
     - 0
     - 1
     - 0.687
     - 3.325
   * - 9.60
     - 0
     - 1
     - 0.787
     - 3.325
   * - 9.70
     - 0
     - 1
     - 0.885
     - 3.325
   * - 9.80
     - 0
     - 1
     - 0.985
     - 3.325
   * - 9.90
     - 0
     - 1
     - 1.087
     - 3.325
   * - 10.00
     - 0
     - 1
     - 1.185
     - 3.325
   * - 10.10
     - 0
     - 1
     - 1.287
     - 3.325
   * - 10.20
     - 0
     - 1
     - 1.387
     - 3.325
   * - 10.30
     - 0
     - 1
     - 1.486
     - 3.325
   * - 10.40
     - 0
     - 1
     - 1.586
     - 3.325
   * - 10.50
     - 0
     - 1
     - 1.686
     - 3.325
   * - 10.60
     - 0
     - 1
     - 1.787
     - 3.325
   * - 10.70
     - 0
     - 1
     - 1.886
     - 3.325
   * - 10.80
     - 0
     - 1
     - 1.987
     - 3.325
   * - 10.90
     - 0
     - 1
     - 2.086
     - 3.325
   * - 11.00
     - 0
     - 1
     - 2.186
     - 3.325
   * - 11.10
     - 0
     - 1
     - 2.288
     - 3.325
   * - 11.20
     - 0
     - 1
     - 2.386
     - 3.325
   * - 11.30
     - 0
     - 1
     - 2.486
     - 3.325
   * - 11.40
     - 0
     - 1
     - 2.588
     - 3.325
   * - 11.50
     - 0
     - 1
     - 2.685
     - 3.325
   * - 11.60
     - 0
     - 1
     - 2.787
     - 3.325
   * - 11.70
     - 0
     - 1
     - 2.887
     - 3.325
   * - 11.80
     - 0
     - 1
     - 2.987
     - 3.325
   * - 11.90
     - 0
     - 1
     - 3.086
     - 3.325
   * - 12.00
     - 0
     - 1
     - 3.186
     - 3.325
