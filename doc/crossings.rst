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
the circuits of commit 3ae9d1f, ngspice 45 and signoff 1.6c. tia_core and tia_hpbuf are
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
     - 68.26
     - 1.515
     - 0.225
     - -0.868
     - 2.26
     - 10.46
     - 83.2, 79.9, 78.0
     - met
   * - ss_hot_high
     - ss, 1.26 V, 85 C, wcs
     - 70.97
     - 1.380
     - 0.002
     - -0.830
     - 1.90
     - 12.73
     - 84.6, 81.8, 80.5
     - met
   * - ff_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 67.61
     - 1.721
     - 0.026
     - -0.809
     - 1.70
     - 8.45
     - 86.5, 84.1, 83.3
     - met
   * - ff_cold_low
     - ff, 1.14 V, -40 C, bcs
     - 64.80
     - 2.024
     - 0.028
     - -0.800
     - 1.98
     - 12.80
     - 85.6, 82.6, 80.8
     - met
   * - ss_hot_bcs
     - ss, 1.14 V, 85 C, bcs
     - 65.87
     - 1.257
     - 0.148
     - -0.777
     - 2.03
     - 11.67
     - 87.5, 85.5, 85.4
     - met
   * - ss_cold_bcs
     - ss, 1.14 V, -40 C, bcs
     - **61.34**
     - 1.143
     - **1.517**
     - -0.834
     - 2.37
     - 7.65
     - 88.8, 86.6, 85.6
     - missed: gain, peaking
   * - ff_hot_wcs
     - ff, 1.26 V, 85 C, wcs
     - 71.96
     - **0.557**
     - 0.002
     - -0.898
     - 1.35
     - 8.37
     - 84.2, 81.1, 79.4
     - missed: bandwidth
   * - ff_cold_wcs
     - ff, 1.26 V, -40 C, wcs
     - 69.61
     - **0.618**
     - 0.004
     - -0.846
     - 1.75
     - 11.45
     - 80.4, 76.3, 73.8
     - missed: bandwidth

Five of the eight crossings meet every limit. The failing cases are listed in
``signoff/pending``.

Failures
--------

At ss_cold_bcs (slow transistors with best-case passives, cold) the gain is 61.3 dBOhm and the
peaking 1.52 dB; the trim and the DC-restoration loop meet their limits there.

At ff_hot_wcs and ff_cold_wcs the differential transimpedance falls 3.2 dB below its 10 MHz
value between about 100 MHz and 1.4 GHz before its real roll-off near 1.8 GHz, so the first
-3 dB crossing lies at 0.557 and 0.618 GHz. This is the dip of the unequal halves that the
review of the drawn macro found at these two crossings (0.50 and 0.56 GHz there), which the
core's repair takes up.

The operating points that stopped the pm deck at 200 uA at ss_cold_high and ss_cold_bcs with the
old bias are found now, with 78 to 89 degrees of margin.

The peaking that failed at ff_cold_low and ss_hot_bcs on the schematic (1.72 and 1.90 dB) is
0.35 and 0.75 dB on the extracted core with the pole at vop.
