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
the circuits of commit edbaa64, ngspice 45 and signoff 1.6c. tia_core and tia_hpbuf are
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
     - 68.48
     - 1.545
     - 0.756
     - -0.885
     - 2.52
     - 13.79
     - 84.9, 82.1, 80.5
     - met
   * - ss_hot_high
     - ss, 1.26 V, 85 C, wcs
     - 71.13
     - 1.312
     - 0.625
     - -0.863
     - 2.26
     - 15.24
     - 86.5, 84.2, 83.2
     - met
   * - ff_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 67.70
     - 1.681
     - 0.724
     - -0.841
     - 2.06
     - 10.71
     - 88.2, 86.1, 85.5
     - met
   * - ff_cold_low
     - ff, 1.14 V, -40 C, bcs
     - 64.79
     - 1.863
     - 0.865
     - -0.858
     - 2.74
     - 16.74
     - 87.7, 85.1, 83.7
     - met
   * - ss_hot_bcs
     - ss, 1.14 V, 85 C, bcs
     - 66.01
     - 1.314
     - 0.971
     - -0.811
     - 2.29
     - 11.23
     - 88.6, 86.8, 86.5
     - met
   * - ss_cold_bcs
     - ss, 1.14 V, -40 C, bcs
     - **61.96**
     - 1.302
     - 1.147
     - -0.843
     - 2.60
     - 14.97
     - 89.4, 87.3, 86.3
     - missed: gain
   * - ff_hot_wcs
     - ff, 1.26 V, 85 C, wcs
     - 72.12
     - 1.563
     - 0.180
     - -0.896
     - 1.57
     - 10.39
     - 86.3, 83.6, 82.3
     - met
   * - ff_cold_wcs
     - ff, 1.26 V, -40 C, wcs
     - 69.84
     - 1.947
     - 0.351
     - -0.886
     - 2.30
     - 13.75
     - 83.3, 79.8, 77.8
     - met

Seven of the eight crossings meet every limit. The failing case is listed in
``signoff/pending``.

Failures
--------

At ss_cold_bcs (slow transistors with best-case passives, cold) the gain is 61.96 dBOhm, against
64; bandwidth, peaking, the trim and the DC-restoration loop meet their limits there. rf1 is at
its lowest there and the devices at their slowest, so the left half's voltage gain is below two
and the transimpedance about 0.64 RF. The n-well bias raised it from 61.3 dBOhm; the attempts
and their limits are in the design notes (tia_core, "Gain at ss with best-case passives at
-40 C").

The eight mixes are not every mix. With best-case resistors at -40 C the gain also falls below
64 dBOhm for typical and skewed transistors at 1.14 V and for slow transistors at 1.26 V, and
the run does not include these mixes. They are listed in ``signoff/pending``.

Since the core repair the halves stay equal across the band, so the dip that put the first
-3 dB crossing of ff_hot_wcs and ff_cold_wcs at 0.557 and 0.618 GHz is gone (1.563 and
1.947 GHz now).
