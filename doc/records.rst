Model records
=============

.. records: written by benches/records.py

Model records of commit 1ec5d65, each fitted by the model bench at its corner (``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.

The model bench's figures: the model's transimpedance, bandwidth and peaking, the ac run of the whole lane on transistors, the model's noise, the least phase margin of the DC loop over 0 to 200 uA, the THD at 100 uA peak-to-peak and the dynamic range.

=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
corner   Zt, dBOhm  BW, GHz  lane BW, GHz  error, %  peaking, dB  noise, nA  pm, deg  THD, %  DR, dB
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
tt       68.08      1.7      1.653         2.876     0.01314      224.6      95.89    0.7533  54.29
ss_hot   69.88      1.161    1.128         2.923     0.4378       272.2      99.62    0.9157  51.46
ss_cold  65.83      1.05     1.021         2.761     1.477        308.6      106.3    3.409   43.79
ff_hot   67.6       1.911    1.854         3.086     0.02731      244.9      95.53    0.5346  53.4
ff_cold  65.12      2.477    2.412         2.714     0.03165      229.1      94.84    0.3792  56.78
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

Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes.

=======  ======  ======  =======
corner   code 0  code 8  code 15
=======  ======  ======  =======
tt       0.8459  0.9862  1.1315
ss_hot   0.8259  0.9817  1.1498
ss_cold  0.8693  1.0129  1.1145
ff_hot   0.8769  0.9668  1.0542
ff_cold  0.8604  0.9848  1.1104
=======  ======  ======  =======

Trim range past balance over the mismatch run (seeds 1 to 20, the seeds of the trim range row), 100 min(rmax - 1, 1 - rmin) of the model's ratios at codes 0, 8 and 15. A negative range is a sample that the trim cannot balance.

=======  =======  ================  ==========  =================
corner   samples  least range, %    largest, %  samples that miss
=======  =======  ================  ==========  =================
tt       20       3.70 (sample 4)   15.55       none
ss_cold  20       -6.34 (sample 7)  17.61       1, 7
ff_hot   20       1.52 (sample 5)   8.51        none
=======  =======  ================  ==========  =================

Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.

=======  =====  ======  =======  =====  ==================
corner   1 MHz  10 MHz  100 MHz  1 GHz  1 MHz to 1 GHz, nA
=======  =====  ======  =======  =====  ==================
tt       39.70  10.81   7.23     8.80   224.6
ss_hot   30.19  9.73    6.80     13.00  272.2
ss_cold  29.60  9.51    7.14     11.00  308.6
ff_hot   53.14  13.52   8.17     7.95   244.9
ff_cold  52.97  12.82   7.71     6.89   229.1
=======  =====  ======  =======  =====  ==================

The curves are in doc/model_thd_amplitude.png and doc/model_noise_density.png.
