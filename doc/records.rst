Model records
=============

.. records: written by benches/records.py

Model records of a test of the working tree, each fitted by the model bench at its corner (``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.

The model bench's figures: the model's transimpedance, bandwidth and peaking, the ac run of the whole lane on transistors, the model's noise, the least phase margin of the DC loop over 0 to 200 uA, the THD at 100 uA peak-to-peak and the dynamic range.

=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
corner   Zt, dBOhm  BW, GHz  lane BW, GHz  error, %  peaking, dB  noise, nA  pm, deg  THD, %  DR, dB
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
tt       68.1       1.7      1.653         2.841     0            220.7      93       0.7533  54.45
ss_hot   69.89      1.159    1.128         2.692     0.3007       264        96.95    0.9157  51.73
ss_cold  65.87      1.048    1.021         2.576     1.263        295.3      103.3    3.409   44.17
ff_hot   67.65      1.915    1.854         3.285     0            245.3      92.58    0.5346  53.38
ff_cold  65.17      2.476    2.412         2.683     0            224.5      92.29    0.3792  56.96
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======

THD of outp - outn in percent at 50 MHz, against the photocurrent's peak-to-peak amplitude. Beyond fit: the amplitude lies past the span of the fitted transfer.

=======  =====  ======  ==========  ==========  ==========  ==========
corner   50 uA  100 uA  200 uA      300 uA      400 uA      5 % at, uA
=======  =====  ======  ==========  ==========  ==========  ==========
tt       0.35   0.75    1.98        4.15        7.42        329
ss_hot   0.42   0.92    2.47        5.45        beyond fit  288
ss_cold  1.44   3.41    beyond fit  beyond fit  beyond fit  135
ff_hot   0.17   0.53    1.96        4.31        7.43        324
ff_cold  0.17   0.38    1.07        2.23        3.96        448
=======  =====  ======  ==========  ==========  ==========  ==========

Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes, and the largest step between neighbouring codes with the log of the ratio interpolated between them. The mismatch run of this curve was not made.

=======  ======  ======  =======  ===============
corner   code 0  code 8  code 15  largest step, %
=======  ======  ======  =======  ===============
tt       0.8503  0.9923  1.1396   2.00
ss_hot   0.8334  0.9926  1.1646   2.31
ss_cold  0.8923  1.0380  1.1383   1.91
ff_hot   0.8823  0.9729  1.0610   1.25
ff_cold  0.8645  0.9900  1.1167   1.74
=======  ======  ======  =======  ===============

Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.

=======  =====  ======  =======  =====  ==================
corner   1 MHz  10 MHz  100 MHz  1 GHz  1 MHz to 1 GHz, nA
=======  =====  ======  =======  =====  ==================
tt       31.12  10.77   7.52     10.38  220.7
ss_hot   24.48  9.70    7.35     12.52  264.0
ss_cold  22.40  9.44    7.44     12.85  295.3
ff_hot   46.90  13.44   8.37     11.26  245.3
ff_cold  43.49  12.77   7.89     9.40   224.5
=======  =====  ======  =======  =====  ==================

The curves are in doc/model_thd_amplitude.png and doc/model_noise_density.png.
