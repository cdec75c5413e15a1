Model records
=============

This file is written by tools/model_records.tcl (`make model-records`) and is not edited by hand. Every figure below comes from the real-number model, model/popmix_model.sv, with the typical parameters of model/popmix_model_tt.args, which `make model-args` takes from the model bench at tt on the extracted core. These records are too long for the continuous integration, which runs the short forms in the model bench (two tones) and the trim_sweep bench (calibration over 13 offsets).

Two-tone sweep
--------------

Two tones of equal available power at 1.0 and 1.2 MHz from the LO, 20 us windows, third-order products at 0.8 and 1.4 MHz, the noise floor read in the empty bin at 1.7 MHz. The IIP3 column is the level plus half the distance from the fundamental to the products. Where the products lie within 20 dB of the floor the IIP3 is not meaningful, and the slope column shows it.

Rows marked compressed lie at or above -22.0 dBm a tone, where the transistors' outputs compress by 1 dB. The model bench at tt finds that point on the static transfer of the on-state network swept past the clip (model_two_tone.sp) and carries its output, as the small-signal gain would give it, in +compression_v (0.634 V a tone). The level is that output less the model's small-signal gain in the first row. Above it the model's hard output limit stands in for the transistors' clipping, so neither the products nor the IIP3 of those rows describe the receiver.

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
     - -26.97
     - -94.00
     - -95.83
     - 1.8
     - -11.49
     - 
     - 
   * - -42.5
     - -24.47
     - -102.59
     - -106.19
     - 3.6
     - -3.44
     - -3.44
     - 
   * - -40.0
     - -21.97
     - -93.24
     - -99.71
     - 6.5
     - -4.37
     - 3.74
     - 
   * - -37.5
     - -19.48
     - -90.12
     - -105.03
     - 14.9
     - -2.18
     - 1.25
     - 
   * - -35.0
     - -16.98
     - -86.43
     - -112.14
     - 25.7
     - -0.27
     - 1.47
     - 
   * - -32.5
     - -14.49
     - -77.91
     - -100.56
     - 22.6
     - -0.79
     - 3.41
     - 
   * - -30.0
     - -12.00
     - -70.50
     - -105.34
     - 34.8
     - -0.75
     - 2.96
     - 
   * - -27.5
     - -9.53
     - -62.98
     - -96.66
     - 33.7
     - -0.77
     - 3.01
     - 
   * - -25.0
     - -7.07
     - -55.39
     - -99.33
     - 43.9
     - -0.84
     - 3.04
     - 
   * - -22.5
     - -5.12
     - -31.60
     - -99.09
     - 67.5
     - -9.26
     - 9.52
     - 
   * - -20.0
     - -4.06
     - -21.92
     - -99.63
     - 77.7
     - -11.07
     - 3.87
     - compressed
   * - -17.5
     - -3.46
     - -17.63
     - -103.24
     - 85.6
     - -10.42
     - 1.72
     - compressed
   * - -15.0
     - -3.10
     - -15.41
     - -110.64
     - 95.2
     - -8.84
     - 0.89
     - compressed
   * - -12.5
     - -2.91
     - -14.28
     - -108.24
     - 94.0
     - -6.81
     - 0.45
     - compressed
   * - -10.0
     - -2.77
     - -13.38
     - -112.42
     - 99.0
     - -4.69
     - 0.36
     - compressed

Long spectrum
-------------

Output spectrum with two tones of -25 dBm each at 1.0 and 1.2 MHz, 200 us sampled every 5 ns, in 50 kHz bins up to 5 MHz. Bins under -120 dBV are left out.

.. list-table::
   :header-rows: 1

   * - Frequency, MHz
     - Output, dBV
   * - 0.05
     - -114.64
   * - 0.10
     - -106.63
   * - 0.15
     - -114.65
   * - 0.20
     - -87.13
   * - 0.25
     - -107.84
   * - 0.30
     - -106.53
   * - 0.35
     - -109.41
   * - 0.45
     - -108.82
   * - 0.50
     - -112.90
   * - 0.60
     - -108.89
   * - 0.65
     - -118.40
   * - 0.70
     - -104.39
   * - 0.75
     - -112.66
   * - 0.80
     - -55.32
   * - 0.85
     - -112.95
   * - 1.00
     - -6.97
   * - 1.05
     - -115.36
   * - 1.10
     - -112.54
   * - 1.15
     - -113.22
   * - 1.20
     - -7.17
   * - 1.30
     - -108.65
   * - 1.35
     - -111.88
   * - 1.40
     - -55.51
   * - 1.45
     - -112.44
   * - 1.60
     - -114.03
   * - 1.65
     - -109.00
   * - 1.70
     - -115.07
   * - 1.75
     - -103.49
   * - 1.80
     - -116.44
   * - 1.85
     - -112.37
   * - 1.90
     - -110.02
   * - 1.95
     - -119.49
   * - 2.00
     - -91.89
   * - 2.05
     - -113.13
   * - 2.10
     - -113.13
   * - 2.15
     - -109.49
   * - 2.20
     - -86.90
   * - 2.25
     - -107.92
   * - 2.30
     - -109.91
   * - 2.35
     - -114.35
   * - 2.40
     - -93.36
   * - 2.45
     - -106.84
   * - 2.50
     - -116.18
   * - 2.55
     - -110.05
   * - 2.60
     - -110.40
   * - 2.65
     - -111.63
   * - 2.70
     - -107.37
   * - 2.75
     - -114.64
   * - 2.85
     - -104.26
   * - 2.90
     - -111.61
   * - 2.95
     - -109.80
   * - 3.00
     - -64.68
   * - 3.05
     - -119.00
   * - 3.10
     - -116.92
   * - 3.15
     - -110.75
   * - 3.20
     - -55.33
   * - 3.30
     - -106.95
   * - 3.35
     - -119.64
   * - 3.40
     - -55.52
   * - 3.45
     - -113.72
   * - 3.50
     - -118.42
   * - 3.55
     - -110.16
   * - 3.60
     - -65.31
   * - 3.70
     - -108.84
   * - 3.75
     - -109.71
   * - 3.80
     - -111.36
   * - 3.85
     - -110.81
   * - 4.00
     - -119.17
   * - 4.05
     - -110.33
   * - 4.10
     - -109.50
   * - 4.15
     - -113.78
   * - 4.20
     - -110.91
   * - 4.25
     - -113.96
   * - 4.30
     - -117.52
   * - 4.35
     - -111.38
   * - 4.45
     - -113.44
   * - 4.60
     - -119.89
   * - 4.80
     - -112.45
   * - 4.90
     - -113.55
   * - 4.95
     - -115.19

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
     - -2.321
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
     - 1.823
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
