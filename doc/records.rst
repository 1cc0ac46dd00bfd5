Model records
=============

.. records: written by benches/records.py

Model records of commit edbaa64, each fitted by the model bench at its corner (``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.

The model bench's figures: the model's transimpedance, bandwidth and peaking, the ac run of the whole lane on transistors, the model's noise, the least phase margin of the DC loop over 0 to 200 uA, the THD at 100 uA peak-to-peak and the dynamic range.

=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
corner   Zt, dBOhm  BW, GHz  lane BW, GHz  error, %  peaking, dB  noise, nA  pm, deg  THD, %  DR, dB
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
tt       68.55      1.604    1.554         3.163     0.9031       278.9      80.38    0.8044  53.42
ss_hot   70.43      1.226    1.19          3.02      0.8264       289.4      81.28    1.219   50.86
ss_cold  67.14      1.287    1.249         3.057     1.106        278.8      79.41    2.772   46.05
ff_hot   68.27      1.916    1.86          3.051     0.6584       290        83.14    0.4433  52.54
ff_cold  65.72      2.304    2.23          3.313     0.7976       270.9      80.41    0.5542  56.18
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
tt       0.8395  1.0026  1.1806
ss_hot   0.8249  0.9748  1.1358
ss_cold  0.8522  1.0447  1.2551
ff_hot   0.8558  0.9683  1.0865
ff_cold  0.8415  0.9948  1.1601
=======  ======  ======  =======

Trim range past balance over the mismatch run (seeds 1 to 20, the seeds of the trim range row), 100 min(rmax - 1, 1 - rmin) of the model's ratios at codes 0, 8 and 15. A negative range is a sample that the trim cannot balance.

=======  =======  ================  ==========  =================
corner   samples  least range, %    largest, %  samples that miss
=======  =======  ================  ==========  =================
tt       20       3.81 (sample 17)  18.80       none
ss_cold  20       2.88 (sample 17)  19.85       none
ff_hot   20       2.06 (sample 17)  14.12       none
=======  =======  ================  ==========  =================

Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.

=======  =====  ======  =======  =====  ==================
corner   1 MHz  10 MHz  100 MHz  1 GHz  1 MHz to 1 GHz, nA
=======  =====  ======  =======  =====  ==================
tt       40.65  11.00   7.52     10.73  278.9
ss_hot   34.24  10.21   7.45     10.74  289.4
ss_cold  32.01  9.42    7.03     10.76  278.8
ff_hot   51.75  13.57   8.18     10.38  290.0
ff_cold  51.52  13.18   7.84     9.34   270.9
=======  =====  ======  =======  =====  ==================

The curves are in doc/model_thd_amplitude.png and doc/model_noise_density.png.
