Model records
=============

.. records: written by benches/records.py

Model records of commit 0a822a2, each fitted by the model bench at its corner (``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.

The model bench's figures: the model's transimpedance, bandwidth and peaking, the ac run of the whole lane on transistors, the model's noise, the least phase margin of the DC loop over 0 to 200 uA, the THD at 100 uA peak-to-peak and the dynamic range.

=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
corner   Zt, dBOhm  BW, GHz  lane BW, GHz  error, %  peaking, dB  noise, nA  pm, deg  THD, %  DR, dB
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
tt       68.46      1.715    1.661         3.265     0.01207      219.7      77.4     0.6127  54.77
ss_hot   70.19      1.173    1.138         3.064     0.08756      255.6      79.56    0.7379  52.15
ss_cold  66.51      1.054    1.029         2.367     1.59         293        78.63    2.126   54.07
ff_hot   68.13      1.944    1.859         4.566     0.02514      237.2      80.95    0.46    53.94
ff_cold  65.6       2.501    2.416         3.493     0.02933      228        77.37    0.3563  57.16
=======  =========  =======  ============  ========  ===========  =========  =======  ======  ======

THD of outp - outn in percent at 50 MHz, against the photocurrent's peak-to-peak amplitude. Beyond fit: the amplitude lies past the span of the fitted transfer.

=======  =====  ======  ======  ======  ==========  ==========
corner   50 uA  100 uA  200 uA  300 uA  400 uA      5 % at, uA
=======  =====  ======  ======  ======  ==========  ==========
tt       0.27   0.61    1.78    3.86    6.96        340
ss_hot   0.33   0.74    2.21    5.26    beyond fit  293
ss_cold  0.93   2.13    3.62    2.07    3.53        419
ff_hot   0.12   0.46    1.83    4.07    6.96        334
ff_cold  0.16   0.36    1.01    2.09    3.68        465
=======  =====  ======  ======  ======  ==========  ==========

Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes.

=======  ======  ======  =======
corner   code 0  code 8  code 15
=======  ======  ======  =======
tt       0.8667  0.9918  1.1262
ss_hot   0.8616  0.9990  1.1490
ss_cold  0.9250  1.1215  1.3454
ff_hot   0.8893  0.9828  1.0826
ff_cold  0.8697  0.9835  1.1041
=======  ======  ======  =======

Trim range past balance over the mismatch run (seeds 1 to 20, the seeds of the trim range row), 100 min(rmax - 1, 1 - rmin) of the model's ratios at codes 0, 8 and 15. A negative range is a sample that the trim cannot balance.

=======  =======  ================  ==========  =================
corner   samples  least range, %    largest, %  samples that miss
=======  =======  ================  ==========  =================
tt       20       1.39 (sample 4)   14.62       none
ss_cold  20       -6.08 (sample 1)  13.70       1, 16
ff_hot   20       1.88 (sample 4)   10.78       none
=======  =======  ================  ==========  =================

Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.

=======  =====  ======  =======  =====  ==================
corner   1 MHz  10 MHz  100 MHz  1 GHz  1 MHz to 1 GHz, nA
=======  =====  ======  =======  =====  ==================
tt       40.49  10.94   7.19     8.30   219.7
ss_hot   31.11  9.72    6.75     11.94  255.6
ss_cold  28.43  9.01    6.79     10.43  293.0
ff_hot   52.16  13.50   7.94     7.41   237.2
ff_cold  51.77  13.13   7.65     6.68   228.0
=======  =====  ======  =======  =====  ==================

The curves are in doc/model_thd_amplitude.png and doc/model_noise_density.png.
