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
   * -
     - ``ac``
     - input_margin_v, cascode_margin_v
     - above 0
   * - bias generator and trim
     - ``codes``
     - step_pct, cover_pct
     - at most 3 %, at least 0 %
   * - DC-restoration loop
     - ``pm``
     - pm_deg at 0, 100 and 200 uA
     - at least 50 deg

The margins are the least vds - vdsat of the four input devices and of the four cascodes.

Results
-------

The figures come from one run of ``make crossings`` (``signoff run benches/crossings.toml``) with
the circuits of commit d56039c, ngspice 45 and signoff 1.6c. They are from the schematic, as
nothing is extracted. signoff reports only the worst value of each row, so each cell below is
read from its run's log. A missed figure is in bold, and the phase margin is given at 0, 100 and
200 uA.

.. list-table::
   :header-rows: 1
   :widths: 11 13 7 7 7 8 7 7 7 7 10 19

   * - Crossing
     - Conditions
     - Gain (dBOhm)
     - BW (GHz)
     - Peak (dB)
     - Inverting gain
     - Input margin (mV)
     - Cascode margin (mV)
     - Trim step (%)
     - Trim cover (%)
     - Phase margin (deg)
     - Status
   * - ss_cold_high
     - ss, 1.26 V, -40 C, wcs
     - 68.64
     - 1.458
     - 1.388
     - -0.850
     - 46.8
     - 269.8
     - 2.00
     - 13.07
     - 90.6, no operating point, 88.6
     - missed: phase margin at 100 uA not measured
   * - ss_hot_high
     - ss, 1.26 V, 85 C, wcs
     - 71.47
     - 1.226
     - 0.506
     - -0.846
     - 44.2
     - 138.0
     - 1.97
     - 13.63
     - 92.6, 91.9, 91.9
     - met
   * - ff_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 67.76
     - 1.616
     - 0.917
     - -0.825
     - 28.1
     - 34.1
     - 1.68
     - 9.06
     - 95.9, 94.6, 94.9
     - met
   * - ff_cold_low
     - ff, 1.14 V, -40 C, bcs
     - 65.02
     - 1.963
     - **1.715**
     - -0.834
     - 37.9
     - 146.4
     - 2.16
     - 14.58
     - 94.4, 92.6, 91.9
     - missed: peaking
   * - ss_hot_bcs
     - ss, 1.14 V, 85 C, bcs
     - 66.23
     - 1.254
     - **1.903**
     - -0.786
     - 44.3
     - 131.6
     - 2.45
     - 16.10
     - 99.6, 96.6, 95.9
     - missed: peaking
   * - ss_cold_bcs
     - ss, 1.14 V, -40 C, bcs
     - **61.37**
     - **0.764**
     - 0.025
     - -0.730
     - **-39.2**
     - 203.0
     - **36.25**
     - 0.75
     - 97.5, 91.4, no operating point
     - missed: gain, bandwidth, input margin, trim step, phase margin at 200 uA not measured
   * - ff_hot_wcs
     - ff, 1.26 V, 85 C, wcs
     - 72.32
     - 1.288
     - 0.014
     - -0.909
     - 27.1
     - 32.6
     - 1.14
     - 7.70
     - 93.6, 93.7, 93.9
     - met
   * - ff_cold_wcs
     - ff, 1.26 V, -40 C, wcs
     - 69.97
     - 1.793
     - 0.249
     - -0.878
     - 37.7
     - 145.2
     - 1.64
     - 11.52
     - 90.4, 89.1, 88.3
     - met

Four of the eight crossings meet every limit. The failing cases are listed in
``signoff/pending``.

Failures
--------

At ss_cold_bcs (slow transistors with best-case passives, cold) the operating point at code 8 is
lopsided: the left stack carries 16 uA and the right one 96 uA, the left input devices sit 39 mV
below saturation, and the monitor ratio is 2.4 dB. The codes bench, stepping the code pins in
Gray order from code 0, finds the normal state at codes 0 to 12 but with a jump between codes 8
and 9 (1.32 to 1.03) and a second one between 12 and 13 (1.10 to 1.50), which gives the 36 %
step. At 200 uA the DC-restoration loop has no operating point. These runs do not show whether
the circuit has two stable states at this corner or the solver lands on a spurious one; the
same family of states (in well below the trip point, the left stack starved) is the one that
stops the solver at ss_cold under mismatch.

At ss_cold_high the DC-restoration loop's deck has no operating point at 100 uA; at 0 and
200 uA the margin is 90.6 and 88.6 degrees.

Peaking passes 1.5 dB at ff_cold_low (1.72 dB) and ss_hot_bcs (1.90 dB), both with best-case
passives, where the feedback resistor is lowest and the damping of its 53 fF capacitor weakest.
