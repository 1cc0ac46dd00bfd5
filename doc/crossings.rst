Crossed corners
===============

The five locked corners of ``signoff/tia.limits.toml`` move process, supply, temperature and
passives together: slow transistors with low supply and worst-case passives, fast transistors
with high supply and best-case passives. The specification allows any mix within its ranges
(process tt, ss or ff, 1.14 to 1.26 V, -40 to 85 C, passives wcs or bcs for res, cap and hbt).
``benches/crossings.toml`` runs the shortest bench of each block at eight such mixes. It lies
outside ``signoff/``, so CI does not run it; its failing cases are listed in ``signoff/pending``.

Benches and limits
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 44 20

   * - Block
     - Bench
     - Figures
     - Limit
   * - core, high-pass and follower, output buffer
     - ``ac``
     - zt_dbohm, bw_ghz, peak_db
     - at least 64 dBOhm, at least 1.0 GHz, at most 1.5 dB
   * -
     - ``ac``
     - inverting_gain
     - between -1.2 and -0.7
   * - bias generator and trim
     - ``codes``
     - step_pct, cover_pct
     - at most 3 %, at least 0 %
   * - DC-restoration loop
     - ``pm``
     - pm_deg at 0, 100 and 200 uA
     - at least 50 deg

The DC margins of the stack devices are not part of this run: the extracted netlist numbers
its devices afresh, and ``signoff/op.toml`` reads them on the schematic at the five locked
corners only.

Results
-------

The figures come from one run of ``make crossings`` (``signoff run benches/crossings.toml``) with
the circuits of commit 38aca4d, ngspice 45 and signoff 1.6c. tia_core and tia_hpbuf are
simulated as extracted from the layout (capacitance only), the other blocks from the schematic.
signoff reports only the worst value of each row, so each cell below is read from its run's
values. A missed figure is in bold, and the phase margin is given at 0, 100 and 200 uA.

.. list-table::
   :header-rows: 1
   :widths: 12 15 8 7 7 8 7 7 12 17

   * - Crossing
     - Conditions
     - Gain (dBOhm)
     - BW (GHz)
     - Peak (dB)
     - Inverting gain
     - Trim step (%)
     - Trim cover (%)
     - Phase margin (deg)
     - Status
   * - ss_cold_high
     - ss, 1.26 V, -40 C, wcs
     - 67.71
     - 1.508
     - 0.427
     - -0.838
     - 2.03
     - 13.49
     - 91.2, 89.8, no operating point
     - missed: phase margin at 200 uA not measured
   * - ss_hot_high
     - ss, 1.26 V, 85 C, wcs
     - 70.60
     - 1.383
     - 0.002
     - -0.832
     - 2.02
     - 12.69
     - 93.2, 92.4, 92.4
     - met
   * - ff_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 67.18
     - 1.719
     - 0.025
     - -0.812
     - 1.70
     - 8.06
     - 96.3, 95.0, 95.3
     - met
   * - ff_cold_low
     - ff, 1.14 V, -40 C, bcs
     - 64.41
     - 2.007
     - 0.348
     - -0.824
     - 2.19
     - 14.28
     - 94.9, 93.0, 92.3
     - met
   * - ss_hot_bcs
     - ss, 1.14 V, 85 C, bcs
     - 65.59
     - 1.229
     - 0.754
     - -0.773
     - 2.46
     - 14.85
     - 100.3, 97.3, 96.5
     - met
   * - ss_cold_bcs
     - ss, 1.14 V, -40 C, bcs
     - **60.81**
     - 1.121
     - **1.779**
     - -0.781
     - **32.47**
     - **-2.25**
     - 86.4, 96.9, no operating point
     - missed: gain, peaking, trim step, trim range, phase margin at 200 uA not measured
   * - ff_hot_wcs
     - ff, 1.26 V, 85 C, wcs
     - 71.49
     - 1.356
     - 0.003
     - -0.886
     - 1.18
     - 6.79
     - 93.7, 93.5, 93.7
     - met
   * - ff_cold_wcs
     - ff, 1.26 V, -40 C, wcs
     - 69.13
     - 2.074
     - 0.005
     - -0.865
     - 1.69
     - 11.15
     - 90.7, 89.5, 88.7
     - met

Six of the eight crossings meet every limit. The failing cases are listed in
``signoff/pending``.

Failures
--------

At ss_cold_bcs (slow transistors with best-case passives, cold) the gain is 60.8 dBOhm, the
trim step 32 % and the range misses balance by 2.3 %, and at 200 uA the DC-restoration loop
has no operating point. This run prints no operating points; the figures match the lopsided
state that the schematic run of commit d56039c showed there (the left stack at 16 uA and the
right at 96 uA, in well below the trip point). These runs do not show whether the
circuit has two stable states at this corner or the solver lands on a spurious one; the same
family of states is the one that stops the solver at ss_cold under mismatch.

At ss_cold_high the DC-restoration loop's deck has no operating point at 200 uA; at 0 and
100 uA the margin is 91.2 and 89.8 degrees.

The peaking that failed at ff_cold_low and ss_hot_bcs on the schematic (1.72 and 1.90 dB) is
0.35 and 0.75 dB on the extracted core with the pole at vop.
