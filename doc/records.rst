Model records
=============

.. records: written by benches/records.py

Model records of the working tree, each fitted by the model bench at its corner (``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.

The model bench failed at tt, ss_hot, ss_cold, ff_hot, ff_cold; see build/records/CORNER.log. Those corners have no record below.

THD of outp - outn in percent at 50 MHz, against the photocurrent's peak-to-peak amplitude. Beyond fit: the amplitude lies past the span of the fitted transfer.

======  =====  ======  ======  ======  ======  ==========
corner  50 uA  100 uA  200 uA  300 uA  400 uA  5 % at, uA
======  =====  ======  ======  ======  ======  ==========
======  =====  ======  ======  ======  ======  ==========

Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes, and the largest step between neighbouring codes with the log of the ratio interpolated between them. The mismatch run of this curve was not made.

======  ======  ======  =======  ===============
corner  code 0  code 8  code 15  largest step, %
======  ======  ======  =======  ===============
======  ======  ======  =======  ===============

Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.

======  =====  ======  =======  =====  ==================
corner  1 MHz  10 MHz  100 MHz  1 GHz  1 MHz to 1 GHz, nA
======  =====  ======  =======  =====  ==================
======  =====  ======  =======  =====  ==================
