Model records
=============

.. records: written by benches/records.py

Model records of commit d4ae82a, each fitted by the model bench at its corner (``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.

The model bench failed at tt, ss_cold, ff_hot; see build/records/CORNER.log. Those corners have no record below.

The model bench's figures: the model's transimpedance, bandwidth and peaking, the ac run of the whole lane on transistors, the model's noise, the least phase margin of the DC loop over 0 to 200 uA, the THD at 100 uA peak-to-peak and the dynamic range.

======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
corner  Zt, dBOhm  BW, GHz  lane BW, GHz  error, %  peaking, dB  noise, nA  pm, deg  THD, %  DR, dB
======  =========  =======  ============  ========  ===========  =========  =======  ======  ======
======  =========  =======  ============  ========  ===========  =========  =======  ======  ======

THD of outp - outn in percent at 50 MHz, against the photocurrent's peak-to-peak amplitude. Beyond fit: the amplitude lies past the span of the fitted transfer.

=======  =====  ======  ======  ======  ==========  ==========
corner   50 uA  100 uA  200 uA  300 uA  400 uA      5 % at, uA
=======  =====  ======  ======  ======  ==========  ==========
ss_hot   0.42   0.92    2.47    5.45    beyond fit  288
ff_cold  0.17   0.38    1.07    2.23    3.96        448
=======  =====  ======  ======  ======  ==========  ==========

Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes.

=======  ======  ======  =======
corner   code 0  code 8  code 15
=======  ======  ======  =======
ss_hot   0.8259  0.9817  1.1498
ff_cold  0.8604  0.9848  1.1104
=======  ======  ======  =======

Trim range past balance over the mismatch run (seeds 1 to 20, the seeds of the trim range row), 100 min(rmax - 1, 1 - rmin) of the model's ratios at codes 0, 8 and 15. A negative range is a sample that the trim cannot balance.

======  =======  ==============  ==========  =================
corner  samples  least range, %  largest, %  samples that miss
======  =======  ==============  ==========  =================
======  =======  ==============  ==========  =================

Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.

=======  =====  ======  =======  =====  ==================
corner   1 MHz  10 MHz  100 MHz  1 GHz  1 MHz to 1 GHz, nA
=======  =====  ======  =======  =====  ==================
ss_hot   30.19  9.73    6.80     13.00  272.2
ff_cold  52.97  12.82   7.71     6.89   229.1
=======  =====  ======  =======  =====  ==================

The curves are in doc/model_thd_amplitude.png and doc/model_noise_density.png.
