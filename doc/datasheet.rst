tia_top datasheet
=================

tia_top is the differential transimpedance front end of one receive lane of a short-reach optical
link, a hard macro on IHP SG13G2 sg13_lv devices with one 1.2 V supply. It turns the current of a
single-ended photodiode into a differential voltage with at least 64 dBOhm of transimpedance over
1 GHz. The core is a cross-coupled cascode inverter TIA. The photodiode drives the left cascode
inverter, and a high-pass and a complementary source follower drive the equal right one, which
produces the inverted output. Bleed currents into the cascode inverters' drain nodes set the
inverting path's gain, and a 4-bit part of them, set once in production, balances the two
outputs. A resistor across the two outputs damps both halves alike, and at the slow corners a
forward bias of the core's PMOS n-well raises the stack current. A DC-restoration loop removes the photodiode's DC current, and an AC-coupled differential
pair drives the outputs. The macro has no logic. The trim code arrives on static pins and the
trim procedure is Python, so no logic bench, reset test, flow or logic fault applies.

Block diagram
-------------

::

                       iref  t3..t0
                         |     |
                 +-------v-----v-------+  vbn vbp vnw vbsn vbsp vbtail vbmon vbota vbped
                 |      tia_bias       |  replica of the right half, trim bleeds, follower servos,
                 |                     |  n-well bias
                 +--+----------------+-+
       bleeds i1n i1p|                |i5n i5p
                     |                |
     photodiode  +---v----------------v--+ von, vop  +------------------------+ outp --> 100 fF
     --->--+---->|        tia_core       |---+------>|       tia_outbuf       | outn --> 100 fF
           | in  | cascode inverters,    |   |       | AC coupling, NMOS pair,| monp, monn (trim)
           |     | rf1, rf2, cross-coupl.|   |       | rppd loads, monitors   |
           |     | RD across the outputs |   |       |                        |
           |     +---^---------------+---+   |       +------------------------+
           |     inb |               | v1 v2 |       +------------------------+
           |     +---+---------------v---+   +------>|        tia_dcr         |
           |     |       tia_hpbuf       |           | RC low-pass, 5T OTA,   |
           |     | high-pass, follower   |           | sink, pedestal, guard  |
           |     +-----------------------+           +-----------+------------+
           +-----------------------------------------------------+  sink at in

Each block is one SPICE subcircuit. Its function, its devices and the reason for each size are
given in the design notes.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - in
     - input
     - Photodiode anode. Photocurrent flows into the pin.
   * - outp, outn
     - output
     - Differential output, for a load of 100 fF on each pin.
   * - monp, monn
     - output
     - Single-ended monitors of vop and von, read by the production trim.
   * - iref
     - input
     - Reference current of 20 uA into the pin.
   * - t3, t2, t1, t0
     - input
     - Static trim code, t3 the MSB. Code 8 is the untrimmed default.
   * - vdd
     - supply
     - 1.2 V (1.14 to 1.26 V).
   * - vss
     - supply
     - Ground.

Operating conditions
--------------------

Every figure is simulated at five corners, which move process, supply, temperature and the
passives together. The specification allows any mix within these ranges, and some crossed
corners fail (see Crossed corners below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives (res, cap, hbt)
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.14
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - ff_hot
     - ff
     - 1.26
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.26
     - -40
     - bcs

Crossed corners
~~~~~~~~~~~~~~~

``make crossings`` runs the ac, codes and pm benches at eight mixes of process, supply,
temperature and passives that the five corners do not cover, with the core extracted. Seven of
the eight meet every limit (run of commit edbaa64, ``doc/crossings.rst``). ss at 1.14 V and
-40 C with best-case passives gives 61.96 dBOhm against 64, and it stands in
``signoff/pending``. The eight mixes are not every mix. With best-case resistors at -40 C the
gain also falls below 64 dBOhm for typical and skewed transistors at 1.14 V and for slow
transistors at 1.26 V, and the run does not include these mixes. They stand in
``signoff/pending`` too.

Electrical characteristics
--------------------------

The table is written by ``doc/datasheet.py`` from the values of one signoff run of
``signoff/tia.toml`` (``python3 doc/datasheet.py tia "LABEL"``, where LABEL names the run). The
script stops with an error when a file of the run or any row is missing, so the table is either
whole or left as it was. The drawn cells are extracted for capacitance only. Each row runs
under the conditions of its bench, and the rows measured after trim use the tones of the
production trim.

.. characteristics: written by doc/datasheet.py

Figures from signoff run of commit c724b1b. Typ is the value at tt, and min and max are the least and greatest
values over every corner, photocurrent and seed that the row runs.
In the Source column "extracted core" stands for tia_core and tia_hpbuf extracted from the
layout, the other blocks on the schematic, and "model" for the Python model.

.. list-table::
   :header-rows: 1
   :widths: 28 16 8 8 8 6 12 7 14

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Status
     - Source
   * - Differential transimpedance at 10 MHz (gain)
     - five corners
     - 65.72
     - 68.56
     - 70.44
     - dBOhm
     - at least 64
     - met
     - ac bench, extracted core
   * - Bandwidth at -3 dB (bandwidth)
     - five corners
     - 1.19
     - 1.554
     - 2.23
     - GHz
     - at least 1
     - met
     - ac bench, extracted core
   * - Peaking of the transimpedance above its 10 MHz value (peaking)
     - five corners
     - 0.5571
     - 0.7845
     - 0.9801
     - dB
     - at most 1.5
     - met
     - ac bench, extracted core
   * - Input-referred noise, rms over 1 MHz to 1 GHz, at zero photocurrent (noise)
     - five corners
     - 274.9
     - 279.3
     - 295.9
     - nA
     - at most 400
     - met
     - noise bench, extracted core
   * - THD for a 100 uA pk-pk 50 MHz input, after trim (thd)
     - five corners
     - 0.4313
     - 0.7695
     - 2.549
     - %
     - at most 5
     - met
     - trim bench, extracted core
   * - Amplitude imbalance at 10 MHz, after trim (imbalance)
     - five corners
     - 0.1455
     - 0.1455
     - 0.2151
     - %
     - at most 3
     - met
     - trim bench, extracted core
   * - Amplitude imbalance at 10 MHz, after trim, over a fixed-seed mismatch run (imbalance_mismatch)
     - tt, 20 seeds
     - 0.0536
     - 0.0536 to 0.5479
     - 0.5479
     - %
     - at most 3
     - met
     - trim bench, extracted core
   * - Phase margin of the DC-restoration loop at 0, 100 and 200 uA of photocurrent (dcr_phase_margin)
     - five corners, photocurrent 0, 100 and 200 uA
     - 82.06
     - 82.84 to 86.77
     - 88.27
     - deg
     - at least 50
     - met
     - pm bench, extracted core
   * - Supply power, from a transient, at zero photocurrent (power)
     - tt
     - 3.971
     - 3.971
     - 3.971
     - mW
     - at most 8
     - met
     - power bench, extracted core
   * - Largest change of the monitor outputs' amplitude ratio between adjacent trim codes (trim_step)
     - five corners
     - 1.738
     - 2.456
     - 2.726
     - %
     - at most 3
     - met
     - codes bench, extracted core
   * - Distance by which the trim range of the monitor ratio reaches past balance, at its nearer end (trim_range)
     - five corners
     - 8.784
     - 16.05
     - 16.05
     - %
     - at least 0
     - met
     - codes bench, extracted core
   * - Least signed distance of the sampled differential output from 0 V, 2 Gb/s PRBS7, 0 to 100 uA (function_typical)
     - tt
     - 125
     - 125
     - 125
     - mV
     - at least 40
     - met
     - func bench, extracted core
   * - Least signed distance of the sampled differential output from 0 V, 2 Gb/s PRBS7, 0 to 100 uA (function)
     - five corners
     - 92.57
     - 125
     - 159.7
     - mV
     - at least 40
     - met
     - func bench, extracted core
   * - Time from the supply ramp until the DC difference of the core outputs stays within 10 mV, at 0 and 200 uA of photocurrent (startup)
     - five corners, photocurrent 0 and 200 uA
     - 9.894
     - 13.94 to 18.78
     - 33.27
     - us
     - at most 100
     - met
     - startup bench, extracted core
   * - Model against transistors: error of the -3 dB bandwidth (model_bandwidth)
     - five corners
     - 3.02
     - 3.163
     - 3.313
     - %
     - at most 10
     - met
     - model bench, model
   * - Amplitude imbalance at 10 MHz at the default trim code (imbalance_untrimmed)
     - five corners
     - 0.1078
     - 0.1455
     - 0.358
     - %
     - no limit (stretch)
     - printed
     - trim bench, extracted core
   * - Model: rms input at 5% THD over the input-referred noise (dynamic_range)
     - five corners
     - 46.05
     - 53.42
     - 56.18
     - dB
     - at least 46 (stretch)
     - met
     - model bench, model
   * - Supply rejection at 100 MHz, differential output against a single-ended one (supply_rejection)
     - five corners
     - 4.73
     - 7.672
     - 8.605
     - dB
     - at least 20 (stretch)
     - missed
     - psrr bench, extracted core
   * - Real part of V(inb)/V(in) at 10 MHz and code 8 (inverting_gain)
     - five corners
     - -0.8769
     - -0.8589
     - -0.8403
     - –
     - at least -1.2, at most -0.7
     - met
     - ac bench, extracted core
   * - Trim range past balance over a fixed-seed mismatch run (trim_range_mismatch)
     - tt, ss_cold and ff_hot, 20 seeds
     - 2.172
     - 3.985 to 18.82
     - 19.72
     - %
     - at least 0
     - met
     - codes bench, extracted core
   * - Move of the monitor ratio at code 8 from 1.14 to 1.26 V, in trim steps at code 8 (trim_supply)
     - tt, ss_cold and ff_hot
     - 0.1745
     - 0.1745
     - 0.2613
     - –
     - at most 0.5
     - met
     - supply bench, extracted core
   * - Amplitude imbalance at 10 MHz after trim, over a fixed-seed mismatch run (imbalance_mismatch_corners)
     - ss_cold and ff_hot, 20 seeds
     - 0.01469
     - not run at tt
     - 0.5177
     - %
     - at most 3
     - met
     - trim bench, extracted core
   * - Start-up at 200 uA with the follower servo offset by three sigma of inb's mismatch, in both polarities (startup_offset)
     - five corners, photocurrent 200 uA, servo offset -24 and 24 mV
     - 10.27
     - 13.74 to 14.66
     - 26.42
     - us
     - at most 100
     - met
     - startup bench, extracted core
   * - Time from the supply ramp until the input stays within 10 mV of its operating point, at 0 and 200 uA of photocurrent (startup_input)
     - five corners, photocurrent 0 and 200 uA
     - 7.771
     - 11.93 to 14.8
     - 28.54
     - us
     - at most 100
     - met
     - startup bench, extracted core
   * - Time after each photocurrent step (0 to 200 uA and back twice, 0 to 100 uA and back) until the input stays within 10 mV of its operating point, worst step (light_step_input)
     - five corners
     - 2.847
     - 4.401
     - 7.762
     - us
     - at most 50
     - met
     - lightstep bench, extracted core
   * - Time after each photocurrent step until the DC difference of the core outputs stays within 10 mV, worst step (light_step_outputs)
     - five corners
     - 7.049
     - 8.838
     - 11.53
     - us
     - at most 50
     - met
     - lightstep bench, extracted core
   * - Largest departure of the DC loop's forward path (photocurrent to von, sink gate held) from its 10 MHz value between 100 Hz and 10 MHz (forward_flatness)
     - five corners, photocurrent 0, 100 and 200 uA
     - 0.2313
     - 0.3915 to 0.4054
     - 0.6682
     - dB
     - at most 1
     - met
     - pm bench, extracted core
   * - Phase margin of the servo that sets vbsn, from the forward path and the closed loop at its amplifier's output (servo_a_phase_margin)
     - five corners
     - 74.19
     - 78.38
     - 82.57
     - deg
     - at least 45
     - met
     - servo bench, extracted core
   * - Phase margin of the servo that sets vbsp, likewise (servo_b_phase_margin)
     - five corners
     - 71.63
     - 76.25
     - 79.72
     - deg
     - at least 45
     - met
     - servo bench, extracted core
   * - Least distance of the n-well bias loop's gain from -1, abs(1 + L), from 10 Hz to 100 MHz (nwell_loop_margin)
     - five corners
     - 0.9976
     - 0.9999
     - 1
     - –
     - at least 0.5
     - met
     - servo bench, extracted core
   * - Model: phase margin of the DC loop from its fitted OTA, loop capacitor and filter, least over 0, 100 and 200 uA (model_phase_margin)
     - five corners
     - 79.41
     - 80.38
     - 83.14
     - deg
     - at least 50
     - met
     - model bench, model
   * - Differential transimpedance at 10 MHz, 1 dB above the specification's floor (gain_margin)
     - five corners
     - 65.72
     - 68.56
     - 70.44
     - dBOhm
     - at least 65
     - met
     - ac bench, extracted core
   * - First -3 dB crossing, 15 % above the specification's floor, so that the lane's wiring fits (bandwidth_margin)
     - five corners
     - 1.19
     - 1.554
     - 2.23
     - GHz
     - at least 1.15
     - met
     - ac bench, extracted core
   * - Peaking above the 10 MHz value, 0.3 dB below the specification's ceiling (peaking_margin)
     - five corners
     - 0.5571
     - 0.7845
     - 0.9801
     - dB
     - at most 1.2
     - met
     - ac bench, extracted core
   * - Deepest local minimum of the transimpedance below its 10 MHz value, from 10 MHz to the last frequency within 3 dB of it (flatness)
     - five corners
     - 0
     - 0
     - 0
     - dB
     - at most 1
     - met
     - ac bench, extracted core
   * - Amplitude imbalance of outp and outn at 0.5 and 1 GHz, the larger of the two (output_balance_hf)
     - five corners
     - 0.2199
     - 0.3237
     - 1.508
     - %
     - at most 3
     - met
     - ac bench, extracted core
   * - Departure of outp from the opposite of outn in phase at 0.5 and 1 GHz, the larger of the two (output_phase_hf)
     - five corners
     - 0.07771
     - 0.1212
     - 0.3909
     - deg
     - at most 3
     - met
     - ac bench, extracted core
   * - Supply power at zero photocurrent at every corner (power_corners)
     - five corners
     - 2.374
     - 3.971
     - 7.325
     - mW
     - at most 8
     - met
     - power bench, extracted core
   * - Largest forward bias of the core's n-well (vdd - vnw) during start-up (body_bias_startup)
     - five corners
     - 0.1674
     - 0.1929
     - 0.4219
     - V
     - at most 0.5
     - met
     - startup bench, extracted core
   * - Bandwidth with the wiring capacitance of the drawn cells 20 % above the extraction's, for the lane's undrawn wiring (wiring_bandwidth)
     - five corners
     - 1.172
     - 1.532
     - 2.203
     - GHz
     - at least 1
     - met
     - wiring bench, extracted core
   * - Peaking with the same 20 % more wiring capacitance (wiring_peaking)
     - five corners
     - 0.6845
     - 0.9361
     - 1.134
     - dB
     - at most 1.5
     - met
     - wiring bench, extracted core

.. end of characteristics

Typical curves
~~~~~~~~~~~~~~

Each plot names the run that made it.

.. image:: transimpedance.png

.. image:: noise_density.png

The input-referred density is the differential output noise density divided by the
transimpedance at 10 MHz, as in the noise row.

.. image:: trim_codes.png

.. image:: eye_tt.png

Production trim
---------------

The trim balances the amplitudes of the two halves at the monitors, where the output pair's
common-mode rejection does not hide the core's imbalance. It runs once per part at the tester,
with the part powered and the DC-restoration loop settled.

#. Set code 8 on t3 to t0 and apply a 10 MHz photocurrent tone of 10 uA mean and 10 uA amplitude
   (0 to 20 uA) at ``in``.
#. Read the 10 MHz amplitudes at monp and monn and take their ratio.
#. Set the end code, 0 when the ratio at code 8 is above one and 15 when it is below, and read
   the ratio again. The procedure takes the ratio to rise with the code.
#. Interpolate the logarithm of the ratio linearly between the two codes to the code where it is
   one, round to the nearest code and clamp it to 0 to 15.
#. Set that code on t3 to t0 for the life of the part.

In production the procedure takes two 10 MHz tone reads. Each read applies the tone for
5 periods (500 ns), skips the first 2 and fits the amplitude over the last 3 (300 ns), so the
tone is applied for 1 us in all, beside the time to set the code and let the DC-restoration
loop settle. Whether the 3-period window has settled is not checked, and the settling after a
change of code on a powered part is not simulated, because every simulated read starts from its
own operating point at the tone's mean.

The trim bench runs the same procedure against the transistors at each corner and seed. It
simulates two or three tones (code 8, the end code, and the chosen code when it is neither) and
one distortion run. At the chosen code it reads the amplitude imbalance at outp and outn, and the
THD of outp - outn for 100 uA peak-to-peak at 50 MHz over the last 5 of 40 periods, which must
agree within 1 % with the 5 periods before.

Application notes
-----------------

**Reference current.** iref takes 20 uA into the pin, where a long NMOS diode to vss receives
it. The benches feed it from a Norton source with 10 Mohm from vdd. Every bias line of the
macro except those that follow the stack current is a copy of it.

**Trim pins.** t3 to t0 drive CMOS gates with no pull-up or pull-down inside the macro, so they
must be driven to vdd or vss. The benches drive them through 1 kohm. Code 8 (t3 high) is the
untrimmed default.

**Photodiode.** The benches model the photodiode as a current source with 250 fF at ``in``. The
DC-restoration loop is shown stable at 0, 100 and 200 uA of DC photocurrent, and start-up is
shown at 0 and 200 uA. The main function is shown with a 2 Gb/s PRBS7 photocurrent between 0 and
100 uA.

**Outputs.** outp and outn are loaded with 100 fF each, the next stage's input, in every bench.
The pair is AC coupled to the core, so the outputs carry the pair's own offset.

**Monitors.** monp and monn serve only the production trim. The benches load them with nothing
beyond the block's 3 fF wire estimates.

**Supply.** The benches feed vdd through 0.5 ohm of source resistance. At the slow corners the
core's PMOS n-well sits up to 0.47 V below vdd, at power-up too; the parasitic PNP of those
devices then carries tens of nanoamperes into the substrate at 85 C.

Layout
------

tia_core and tia_hpbuf are drawn from the kit's PCells by one KLayout script. Each device pair
of the core is a row of two-finger units in ABBA order with a dummy unit at each end, and rf1
and rf2 are eight rsil segments each, interdigitated between two dummy segments. RD is one row
of ten rsil segments, five on each side of the centre line, between two dummies. The two PMOS
rows stand in one n-well with its own tap on vnw. tia_hpbuf abuts
the core's left edge in the lane. Both cells are clean in the kit's KLayout DRC deck without its
density rules, match their schematics in LVS, pass the kit's antenna deck, and meet the kit's
space rules beside wide metal (M1.e, M1.f, Mn.e, Mn.f), which ``make wide-space`` checks because
the kit's deck does not flag the space between two wide lines.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bounding box (um^2)
   * - tia_core
     - 18,817
   * - tia_hpbuf
     - 4,695

The bias generator, the DC-restoration loop and the output buffer are not drawn, so the macro
has no area of its own yet, and the wiring between the blocks of a lane is not drawn either.

.. image:: layout_tia_core.png

.. image:: layout_tia_hpbuf.png

Model
-----

``tia/model.py`` is a small-signal and large-signal model of the lane, fitted at each corner from
simulations of the single blocks that the model bench (``benches/model.py``) makes through the
same netlists as every other bench, so tia_core and tia_hpbuf are their extraction.

* **Small signal.** Each block is simulated alone with its ports held at the lane's operating
  point and driven one at a time. Each half of the core is described by its feedback (RF with
  CF), the input devices' transconductance into v1 and v2, the cascodes' source and output
  nodes, the cascodes' transconductance and the cross-coupled drive from the opposite half with
  its high-pass corner. The damping resistor RD is an admittance between von and vop, so it
  loads only the differential mode. The follower is its transconductance from gates that follow v1 and v2
  above the high-pass corner and the bias lines vbsn and vbsp below it. The bias, DC-loop and
  buffer blocks add their port loads. The ten nets in, v1, v2, von, inb, v5, v6, vop, vbsn and
  vbsp are solved at each frequency, and the output pair adds its input high-pass, its gain and
  two poles. The transimpedance, its poles, the inverting gain and the monitor ratio follow,
  with the relations of the technique: RF, RD, G, CT, the poles at v1 and v2, the source gain
  gm1·Zeq, the follower's gain alpha and the cross-coupling's drive.
* **Trim.** The monitor ratio is computed at codes 0, 8 and 15, each from its own fit.
* **DC loop.** The sink's current per volt of vop - von is fitted with its DC gain and three
  poles (the OTA's output against the loop capacitor, the output low-pass, the OTA's mirror) at
  0, 100 and 200 uA. Stamped into the model of the core, it closes the loop, and the loop gain
  Zfwd/Zcl - 1 at von, defined as in the pm bench, gives the phase margin.
* **Noise.** Each block's port noise currents are simulated at ten frequencies from 1 MHz to
  1 GHz. The feedback resistor, input devices and cascodes of each half, the follower, the
  bleeds and the sink each become a noise current between two nets, and the pair adds its own
  output noise.
* **Harmonics.** One DC sweep of the photocurrent, with every coupling capacitor and slow bias
  node held at its operating-point voltage as it is at 50 MHz, gives the transfer from
  photocurrent to vop - von and from vop - von to outp - outn. Each is kept as its swept points,
  interpolated linearly, and THD is taken from one period through both.

The model's -3 dB bandwidth is held within 10 % of an ac run of the whole lane at the same corner
(the model_bandwidth row), and its dynamic range (rms input at 5 % THD over the input-referred
noise) is printed. The long records that use it (THD against amplitude, the trim curve and the
noise density at each corner) are written by ``make records LABEL=...`` into ``doc/records.rst``.

In the records of commit edbaa64 against the signoff run of commit c724b1b, the model's
bandwidth lies 3.0 to 3.3 % above the transistors' at every corner and its noise within 2 % of
the noise bench. Over the mismatch run it finds every sample within the trim's reach, as the
transistors do, with the least range at the same sample (ff_hot, sample 17: 2.06 % against
2.17 %). Its THD at 100 uA peak-to-peak reads 0.01 (ff_hot) to 0.22 (ss_cold) points above a
transient of the lane, so its dynamic range is slightly pessimistic. The model's figures at
each corner are in ``doc/records.rst``.

.. image:: model_thd_amplitude.png

.. image:: model_noise_density.png
