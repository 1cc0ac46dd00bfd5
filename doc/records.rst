Model records
=============

.. records: written by benches/records.py

Model records of commit e8c031a, each fitted by the model bench at its corner (``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.

The model bench's figures: the model's transimpedance, bandwidth and peaking, the ac run of the whole lane on transistors, the model's noise, the least phase margin of the DC loop over 0 to 200 uA, the THD at 100 uA peak-to-peak and the dynamic range.

=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
corner   Zt, dBOhm  BW, GHz  lane BW, GHz  error, %  peaking, dB  noise, nA  pm, deg  THD, %  DR, dB
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
tt       68.56      1.604    1.555         3.175     0.9011       278.8      80.39    0.8044  53.42
ss_hot   70.44      1.226    1.19          3.03      0.8242       289.4      81.29    1.219   50.86
ss_cold  67.14      1.287    1.249         3.068     1.102        278.7      79.42    2.772   46.05
ff_hot   68.27      1.917    1.86          3.069     0.6589       290        83.15    0.4433  52.54
ff_cold  65.72      2.304    2.23          3.326     0.7955       270.9      80.43    0.5542  56.18
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======

THD of outp - outn in percent at 50 MHz, against the photocurrent's peak-to-peak amplitude. Beyond fit: the amplitude lies past the span of the fitted transfer.

=======  =====  ======  ==========  ==========  ==========  ==========
corner   50 uA  100 uA  200 uA      300 uA      400 uA      5 % at, uA
=======  =====  ======  ==========  ==========  ==========  ==========
tt       0.39   0.80    1.80        3.36        5.83        370
ss_hot   0.58   1.22    2.88        5.43        beyond fit  286
ss_cold  1.28   2.77    beyond fit  beyond fit  beyond fit  158
ff_hot   0.12   0.44    1.74        3.81        6.41        348
ff_cold  0.27   0.55    1.21        2.11        3.38        494
=======  =====  ======  ==========  ==========  ==========  ==========

Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes.

=======  ======  ======  =======
corner   code 0  code 8  code 15
=======  ======  ======  =======
tt       0.8402  1.0035  1.1818
ss_hot   0.8256  0.9756  1.1369
ss_cold  0.8531  1.0459  1.2568
ff_hot   0.8563  0.9690  1.0875
ff_cold  0.8421  0.9957  1.1613
=======  ======  ======  =======

Trim range past balance over the mismatch run (seeds 1 to 20, the seeds of the trim range row), 100 min(rmax - 1, 1 - rmin) of the model's ratios at codes 0, 8 and 15. A negative range is a sample that the trim cannot balance.

=======  =======  ================  ==========  =================
corner   samples  least range, %    largest, %  samples that miss
=======  =======  ================  ==========  =================
tt       20       5.56 (sample 19)  17.62       none
ss_cold  20       2.42 (sample 13)  18.30       none
ff_hot   20       2.73 (sample 17)  13.64       none
=======  =======  ================  ==========  =================

Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.

=======  =====  ======  =======  =====  ==================
corner   1 MHz  10 MHz  100 MHz  1 GHz  1 MHz to 1 GHz, nA
=======  =====  ======  =======  =====  ==================
tt       40.64  10.99   7.52     10.73  278.8
ss_hot   34.23  10.21   7.44     10.74  289.4
ss_cold  32.00  9.42    7.03     10.76  278.7
ff_hot   51.74  13.57   8.17     10.38  290.0
ff_cold  51.50  13.18   7.84     9.34   270.9
=======  =====  ======  =======  =====  ==================

The curves are in doc/model_thd_amplitude.png and doc/model_noise_density.png.
