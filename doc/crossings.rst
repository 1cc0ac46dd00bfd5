Crossed corners
===============

The five locked corners of ``signoff/tia.limits.toml`` move process, supply, temperature and
passives together: slow transistors with low supply and worst-case passives, fast transistors
with high supply and best-case passives. The specification allows any mix within its ranges
(process tt, ss or ff, 1.14 to 1.26 V, -40 to 85 C, passives wcs or bcs for res, cap and hbt).
``benches/crossings.toml`` runs the shortest bench of each block at eight such mixes. It lies
outside ``signoff/``, so CI does not run it, and its failures are not on the pending list.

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

The figures come from one run of ``make crossings`` (``signoff run benches/crossings.toml -j 3``)
at commit d0e6192, with ngspice 45 and signoff 1.6c. They are from the schematic, as nothing is
extracted. signoff reports only the worst value of each row, so each cell below is read from its
run's log. A missed figure is in bold, and the phase margin is given at 0, 100 and 200 uA.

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
     - 68.50
     - 1.391
     - 1.214
     - -0.820
     - 20.5
     - 293.7
     - not measured
     - not measured
     - 90.6, 89.1, 88.5
     - codes did not run (no operating point at code 1), the rest met
   * - ss_hot_high
     - ss, 1.26 V, 85 C, wcs
     - 71.36
     - 1.160
     - 0.479
     - -0.809
     - 8.6
     - 161.4
     - 1.75
     - 11.03
     - 92.8, 92.3, 94.6
     - met
   * - ff_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 67.63
     - 1.531
     - 0.839
     - -0.785
     - **-1.3**
     - 25.6
     - 1.50
     - 6.81
     - 96.2, 95.3, 98.9
     - missed input margin
   * - ff_cold_low
     - ff, 1.14 V, -40 C, bcs
     - 64.97
     - 1.875
     - **1.622**
     - -0.823
     - 18.8
     - 151.2
     - 2.23
     - 13.83
     - 95.4, 93.0, 92.6
     - missed peaking
   * - ss_hot_bcs
     - ss, 1.14 V, 85 C, bcs
     - 66.08
     - 1.189
     - **1.638**
     - -0.752
     - 7.6
     - 151.2
     - 2.18
     - 14.27
     - 100.6, 98.0, 99.5
     - missed peaking
   * - ss_cold_bcs
     - ss, 1.14 V, -40 C, bcs
     - **60.97**
     - **0.270**
     - 0.003
     - **-0.683**
     - **-88.7**
     - 193.9
     - **96.4**
     - 1.45
     - 123.5, 92.0, not measured
     - missed gain, bandwidth, inverting gain, input margin and trim step, and no loop
       crossover at 200 uA
   * - ff_hot_wcs
     - ff, 1.26 V, 85 C, wcs
     - 72.19
     - 1.233
     - 0.019
     - -0.874
     - **-1.9**
     - **-2.0**
     - 1.04
     - 5.08
     - 93.8, 93.6, 94.5
     - missed input and cascode margins
   * - ff_cold_wcs
     - ff, 1.26 V, -40 C, wcs
     - 69.92
     - 1.726
     - 0.289
     - -0.860
     - 19.8
     - 132.4
     - 1.62
     - 11.41
     - 91.1, 89.4, 88.6
     - met

Two crossings meet every limit. The phase margin of the DC-restoration loop holds wherever the
loop has a crossover, and the trim covers balance at every crossing where the codes bench ran.

Failures
--------

At ss_cold_bcs the operating point is lopsided. The left stack carries 7 uA and the right one
95 uA, and the left input devices sit 89 mV below saturation. The monitor ratio at code 8 is
1.96 in both the ``ac`` and the ``codes`` bench. Stepping the codes in Gray order, the solver
lands near balance (ratio 0.99 to 1.07) at codes 7 and 9 to 14 and near 1.8 to 2.1 at the
others, which gives the 96 % step. The DC-restoration loop crosses over at 489 kHz at zero
photocurrent, against 30 to 43 kHz elsewhere, and has no crossover between 100 Hz and 10 MHz at
200 uA. These runs do not show whether the circuit has two stable states at this corner or the
solver found a spurious one, and neither was checked here.

At ss_cold_high the operating point for code 1, the first step from code 0, did not converge
even with source stepping, so the run gave no trim figure. The other fifteen codes converged,
with ratios from 0.88 at code 0 to 1.10 at code 15.

Peaking passes 1.5 dB by 0.12 dB at ff_cold_low and by 0.14 dB at ss_hot_bcs. Both pair a low supply with
best-case passives. The input devices lose saturation by 1 to 2 mV at ff_hot_low and ff_hot_wcs,
and the cascodes by 2 mV at ff_hot_wcs. Both are fast and hot, with 580 and 880 uA in each
stack.
