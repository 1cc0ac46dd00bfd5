Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working by
hand from the requirements, the plan and the kit's model cards; nothing was simulated in
that round. A second reading of the plan later added the last two rows. Each row names the
bench or row of ``signoff/tia.toml`` that now covers it. Rows that are not met yet stand in
``signoff/pending``. Three later rounds follow the first table: a reading of the first macro
(findings 10 to 16), and two reviews of the core repair, one of its plan on exploration
netlists and one of the built netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Output pair DC coupled to vop and von at the trip point: no tail headroom for a short
       pair at ss_cold, picofarads of gate for a long one; THD 8 to 19 % at ss_cold.
     - blocks THD, gain, bandwidth
     - Pair AC coupled (cap_cmim, rppd to its gate bias). The gate bias is vdd, not 0.9 V:
       at 0.9 V the tail had 0.135 V against 0.2 V of Vdsat at ss_cold.
     - rows thd, gain, bandwidth at every corner; op prints pair_vov_v, pair_margin_v,
       tail_margin_v
   * - Copy stage not unity (alpha 0.74 to 0.81), so the monitor ratio is 1.23 to 1.36 at
       code 8, and a trim on the cascode gate voltage moves G only through DIBL.
     - blocks trim range, the -1 gain
     - The trim bleeds current into v1 and out of v2, as planned, and around the right half's
       cascodes on the inverted code, because the cross-coupling lets the right cascode set
       the inverting gain as much as the left one. With the follower that fits the headroom
       alpha is 0.3 to 0.5; rf2 is 1.46 times rf1 to centre the ratio between the corners.
     - rows trim_step, trim_range at every corner; imbalance_mismatch; ac prints
       mon_ratio_db
   * - The trim read vop and von, which are not pins; at outp and outn the pair's common-mode
       rejection hides the core and load mismatch dominates.
     - blocks the production trim
     - Matched monitor followers drive monp and monn (on the pair's gates, after the
       coupling, for headroom); load resistors 60 um^2 each.
     - trim bench reads monp and monn; rows imbalance and imbalance_mismatch at outp and
       outn; imbalance_untrimmed printed
   * - At zero photocurrent the loop reaches only Iped times RF, less than the follower's
       level error times (A - 1); at ff_hot the OTA floor keeps the sink on.
     - blocks phase margin at 0 uA
     - Follower bias from a replica of the right half, held on the trip point by a servo;
       pedestal with two-sided reach; OTA senses vop and von with long inputs.
     - row dcr_phase_margin at 0, 100 and 200 uA; row startup at 0 and 200 uA; function
       rows
   * - Long input devices put about 0.5 pF on the input and make gm/Id of 3.5 impossible.
     - likely misses bandwidth and noise
     - Input devices at L = 0.18 um (the plan's limit is 0.2 um), where the threshold is
       lower and G spreads three times over the corners instead of five.
     - row bandwidth at ss_cold; row noise at ss_hot; op prints istack_left_ua, g_left_ms
       and the right half's pair
   * - The complementary follower needs 1.21 V of Vgs9 + Vsg10 at L = 0.13 um and ss_cold,
       more than its biases can span in 1.14 V.
     - blocks the inverting path at ss_cold
     - Follower at L = 1 um in weak inversion, PMOS in its own well on inb; its gate load is
       kept to half of what alpha alone asks for, since it sits inside the TIA loop.
     - rows function and thd at ss_cold; op prints follower_n_margin_v,
       follower_p_margin_v and both bias headrooms
   * - Peaking grows with A = G RF, and G is 1.3 times higher at ff_hot.
     - likely misses peaking at ff_hot
     - Loop gain measured by double injection at rf1 during design; the follower's gate
       load and the cascode width were set for 59 degrees of margin at tt.
     - row peaking at every corner; rows bandwidth at ss_hot and ss_cold
   * - A Tian probe at the OTA output would run on a copy of tia_dcr, so a slip in the real
       loop capacitor would not move the figure.
     - risk: the row passes on a netlist that is not the product
     - The pm bench takes the loop gain of the real tia_top, now as L = Zfwd/Zcl - 1 from
       photocurrent to von, Zfwd with the sink gate held by a bench capacitor (first as
       Z(10 MHz)/Z(f) - 1, which assumed a flat forward path; see finding 19), and prints
       nothing where there is no crossover.
     - row dcr_phase_margin, which the planted fault with the loop capacitor a hundredth of
       its size must fail
   * - Transients that start away from their signal mean wait for the DC loop: about
       1.3 million extra points per corner for a PRBS run.
     - risk: CI time
     - Every transient starts from an operating point at its signal mean (func at 50 uA,
       trim tones at their mean).
     - CI log time
   * - A trim current from the fixed reference cannot meet both step and range over the
       spread of stack current, which is sixteen times on this kit, not three.
     - blocks trim step or range at the corners
     - Every bleed follows the stack: the trim bleeds are mirrored from a sense device at the
       replica's trip point, so they are a fixed share of the input devices' current (first
       sensed at in and inb, which finding 19 showed to follow the input below 160 kHz).
     - rows trim_step and trim_range at every corner; trim_range_mismatch over 20 seeds at
       tt, ss_cold and ff_hot
   * - The sink range leaves out the offset correction at 200 uA: at ss_cold it needs the
       pedestal plus 240 uA.
     - blocks the DC loop at 200 uA with mismatch
     - Sink sized for pedestal plus 240 uA at ss_cold. The start-up bench runs at 200 uA
       with the follower servo offset by three sigma of inb's mismatch in both polarities.
     - rows startup and startup_offset at 200 uA; dcr_phase_margin at 200 uA

Review of the first macro
-------------------------

A reading of the first macro's netlists, operating points and waveforms found that the core did
not work as the technique states. Each finding was repaired as below; the covering runs are in
``signoff/tia.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 10: M1 and M2 in triode at tt and the fast corners (M1 0.137 V against 0.294 V of Vdsat
       at ff_hot); M3 at the edge at ff_hot.
     - blocks trim range; risks gain and bandwidth
     - v1 and vdd - v2 set by followers from the replica's trip point, so they follow the
       input devices' overdrive; cascodes 10u and 25u at about 30 % of the input current.
     - op prints input_margin_v and cascode_margin_v at every corner, and
       ``signoff/op.toml`` holds them above zero (table below)
   * - 11: the inverting path is not minus one (V(inb)/V(in) = -0.18 at tt); vop made by M7's
       gate; rf2 = 1.46 rf1.
     - the technique
     - follower at about the stack current (alpha 0.43 to 0.47), rf2 = rf1, bleeds at about
       70 % so that gm3 is near gm1/4.
     - row inverting_gain (-1.2 to -0.7 at code 8, every corner)
   * - 12: the trim loses authority in strong inversion (0.2 % a step at ff_hot); typical part
       at 0.955, trimmed to code 14.
     - blocks trim range
     - steps of an eighth of a sensed unit on a 70 % bleed; a third of the sense devices at
       L = 0.13 um so the share rises at the fast corners; fixed parts of the two halves set so
       the typical part balances at code 8.
     - rows trim_step and trim_range at every corner
   * - 13: the range does not cover mismatch (cover below zero in 23 of 50 seeds at tt).
     - blocks the trim's purpose
     - sense devices a quarter of the input devices.
     - rows trim_range_mismatch (tt, ss_cold, ff_hot) and imbalance_mismatch_corners
       (ss_cold, ff_hot); at ss_cold 4 of 20 seeds have one code with no operating point and
       are listed in ``signoff/pending``
   * - 14: figures from ngspice's transient fallback; photocurrent-scaled guesses sent the
       solver to a false state.
     - a bench can print a false figure
     - every deck and the trim bench stop on a failed operating point (optran); one plain
       guess taken at zero photocurrent; rshunt 1e9; codes stepped in Gray order.
     - every deck; the mismatch runs
   * - 15: THD 4.57 % at ss_cold with 0.4 point of margin.
     - risks the THD row
     - THD read over the last five of 40 periods once two windows agree; the repaired core
       keeps about one point of margin at ss_cold (see the README).
     - row thd; the trim bench fails when the windows differ
   * - 16: little margin for extraction.
     - risks gain, peaking and bandwidth after layout
     - not reached on the schematic; since the core is drawn every row runs on its
       extraction, where a 0.6 pF pole at vop meets peaking at ss_cold (see the design notes,
       "Extraction raised the peaking").
     - rows gain, bandwidth and peaking at five corners, extracted

Review of the repair plan
-------------------------

The plan of the repair was read against the specification by a reviewer who had no part in
it, working on the exploration netlists with the kit's corner models. Findings and what became
of them:

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Peaking rises about 0.08 dB a code; at the code of balance 2.0 dB at tt, 3.4 dB at
       ss_cold.
     - blocks peaking
     - feedback capacitors raised to 53 fF, bleed capacitance moved behind cascodes; 0.5 to
       1.0 dB at four corners; ss_cold stays above the limit.
     - row peaking; ss_cold listed
   * - PMOS cascode starved at ss_cold (20 uA at 50 uA of photocurrent); THD 5.4 % at code 12;
       steps up to 12.5 %.
     - blocks step at ss_cold
     - bleed mirrors moved behind cascodes and matched in headroom; steps at most 2.1 % on
       the final netlists.
     - rows trim_step, thd
   * - Second DC state at ss_cold with M1 off and in at 0.34 to 0.40 V.
     - blocks codes and trim at ss_cold
     - sink guard 8u; decks stop on a failed operating point.
     - every deck; crossings (``doc/crossings.rst``) still show such a state at ss
       transistors with bcs passives, listed
   * - The inverting-gain rule g = alpha r / (1 - k^2 + k alpha r) predicts 0.94 where the
       simulation gives -0.79 (rds and body terms left out).
     - blocks the inverting_gain row as planned
     - the row's window is set by the trim's reach, -1.2 to -0.7, not by the rule.
     - row inverting_gain
   * - M3 and M7 at -0.003 and -0.008 V at ff_hot; M2 and M6 at -0.026 V at ff_hot.
     - blocks saturation
     - v2 bias from a PMOS follower at a fifth of an Iu; margins in the table below.
     - op prints input_margin_v, cascode_margin_v

Review of the built repair
--------------------------

A second reviewer with no part in the design read the repaired netlists against the
specification and simulated them at the five corners. Findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Peaking 1.96 dB at ss_cold; no size of the feedback capacitors meets ss_cold without
       losing ss_hot (8u: 1.53 dB at ss_cold, 0.889 GHz at ss_hot).
     - blocks peaking
     - not fixed; attempts in the design notes ("Peaking at ss_cold").
     - row peaking, listed at ss_cold
   * - Start-up at ss_hot with 200 uA leaves the outputs 21.6 mV apart: the 8u sink guard
       leaks into the amplifier's output.
     - blocks startup
     - guard back to 0.5u: 6.6 mV, and 9.1 mV with the servo offset of three sigma.
     - rows startup and startup_offset at ss_hot
   * - The two bleeds of a half differ by 80 uA at ff_hot and push the outputs 60 to 70 mV
       below the inputs; M6 2 mV inside triode at ff_hot.
     - risks range at three sigma; saturation
     - PMOS sense back to L = 0.18 um (offsets 23 and 33 mV at ff_hot), v1 and v2 followers
       resized: every stack device saturated by 28 mV or more at every corner.
     - op prints input_margin_v, cascode_margin_v (table below)
   * - THD at ss_cold has about one point to spare (4.0 %); M3's current swings from 8 to
       61 uA around 30 uA.
     - risks the THD row
     - not changed; the THD is printed over the mismatch run at ss_cold.
     - row thd; trim bench under imbalance_mismatch_corners
   * - The inverting path is -0.78 to -0.83, not -1; the rest of vop comes through M7's gate.
     - the technique as stated
     - the monitor ratio is balanced by the trim at code 8 (0.98 to 1.02 at the five
       corners); the inverting gain is held to a window, not to -1.
     - row inverting_gain

Review of the drawn core
------------------------

Every row of ``signoff/tia.toml`` now simulates tia_core and tia_hpbuf as Magic extracts them
(capacitance only), with tia_bias, tia_dcr and tia_outbuf on the schematic; the bandwidth row
of ``signoff/core.toml`` runs the same way beside DRC and LVS of the two cells. The operating
points of the devices are read on the schematic by ``signoff/op.toml``, because the extracted
netlist numbers its devices afresh and the extraction adds no resistance.

A fresh review with no part in the layout read ``layout/tia_layout.py``, the GDS and the extracted
netlists, ran the kit's antenna deck, and reran the ac bench from copies of its run folders.
Findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The feedback resistors' Metal2 jumps and leads ran through single cuts and 0.2 um
       Metal2, about 150 ohm in rf1 and 130 ohm in rf2 by hand; added to the extracted chains
       they took the ss_cold bandwidth to 0.994 GHz.
     - blocks bandwidth
     - three cuts in every via at the resistor heads and two on the risers, jumps and leads
       0.4 um wide: about 60 and 50 ohm by hand. The extraction still leaves them out, since
       Magic's resistance extraction of tia_core crashes.
     - row bandwidth at ss_cold; listed as ``rf-wiring-resistance`` with the
       added-resistance run of the design notes
   * - Ant.b fails on every cascode gate finger: ratio 574 on g3 and g7, 230 on g4 and g8,
       from the 26 um capacitor plates.
     - blocks fabrication
     - the drain of an off NMOS on each of g3, g4, g7 and g8, in the schematic too, with a
       substrate tap beside it (the kit's dantenna stalled the start-up transient); the kit's
       antenna deck passes on both cells.
     - LVS (the ties); antennas are not a signoff check, so listed as
       ``antenna-check``
   * - Wiring capacitance takes most of the margin at ss_cold: 20 % more fails bandwidth and
       peaking, and the wiring between the blocks of a lane is not drawn.
     - risks bandwidth and peaking
     - not changed beyond the feeds below; the lane's routing is left to the level above.
     - rows bandwidth and peaking at ss_cold; listed as ``review-lane-wiring``
   * - M10's own well on inb has no capacitance in the extraction, about 19 fF by the kit's
       well diode; with it ss_cold was at 1.022 GHz and 1.43 dB (1.020 GHz and 1.39 dB on
       the final layout).
     - risks peaking
     - not changed.
     - listed as ``review-well-capacitance``
   * - The comment said in and inb enter the resistor array at mirrored places; they do not,
       and the von and vop leads cross the array side by side (2.1 fF).
     - wrong comment; small coupling
     - comment corrected. Removing all four anti-phase couplings moves ss_cold by
       0.15 dB and 1.7 % of bandwidth, not one-signed, so the chains were left.
     - listed as ``review-rf-lead-crossing``
   * - The feeds of the dummy load ran 41.5 um under the plates of xcb2 and xcb4: 2.7 and
       2.8 fF from v5 to g7 and from v6 to g8, worth 0.15 dB of peaking at ss_cold.
     - risks peaking
     - feeds taken below xcb2 and above xcb4: 0.13 and 0.39 fF.
     - row peaking at ss_cold

Review of the model
-------------------

The model of the lane (``tia/model.py``, fitted by ``tia/fit.py`` and ``tia/fit_harmonics.py``
in the model bench) got the same kind of review: a fresh reviewer with no part in it read the
code and the blocks, ran the model bench at tt and ss_cold, the noise bench at tt, the ac bench
at every corner and the block decks by hand, and rebuilt the lane from the blocks' measured
port admittances, which matched the lane on transistors within 0.1 dB from 1 kHz to 10 GHz.
The harmonics fit and the trim bench were read but not run. Findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The loading blocks' conductances were read at 1 GHz and used at every frequency. At
       ss_cold the bias block's v1 per v1 was 44.8 uS against 3.6 uS at 10 MHz, and the
       model's monitor ratio at code 8 was 1.0412 against 1.0144 on the lane.
     - wrong figure
     - conductances read at 100 MHz and capacitances at 1 GHz, as for the core: 1.0129.
     - model bench, monitor_ratio_code8; ``doc/records.rst``
   * - The noise densities were white plus 1/f through 10 and 200 MHz: at 1 MHz the model's
       output density was 72 against 126 nV/sqrt(Hz), the integrated figure agreeing only
       because 1 to 10 MHz is 7 % of it. The buffer had no input high-pass, and the two
       density plots divided by different transimpedances.
     - wrong figure below 10 MHz
     - densities at ten frequencies, interpolated; the buffer's high-pass fitted; both plots
       refer the output density by the 10 MHz transimpedance, as the noise row does.
     - model bench, irn_na; ``doc/records.rst``
   * - The bandwidth was the last -3 dB crossing, in the model and in the ac bench. The lane
       dips by 2.5 to 2.6 dB in band at tt, ff_hot and ff_cold, so a response with an in-band
       hole below -3 dB would read as a pass.
     - misleading
     - the first falling crossing above 10 MHz in both (the same figures today); the model
       bench prints the dip of the model and of the lane.
     - rows bandwidth and model_bandwidth; dip_db and lane_dip_db
   * - In the mismatch record each block drew another sample than in the lane, since the kit
       draws in netlist order (xsnl's threshold differs between the decks at seed 3).
     - misleading
     - each block deck of the record first places the blocks that precede it in tia_top,
       every pin on ground: at tt, seed 7, code 8 the ratio is 1.0205 against 1.0208.
     - ``make records``
   * - The harmonics fit stored its residual and never checked it: a transfer linear to
       100 uA and flat beyond gave 1.45 % THD at 100 uA where the sweep gives none.
     - fragile
     - the fit fails unless the polynomials give the swept transfer's THD within 10 % (or
       0.05 points) at 100 uA and at the 5 % point.
     - ``tests/test_harmonics.py``, the kinked sweep
   * - The poles came from a conductance matrix with the high-pass corners in it, so they were
       not conjugate pairs, and no pole was reported.
     - cosmetic
     - poles from the pass-band matrices, which are real; the bench prints the lowest four and
       the largest Q.
     - model bench, pole1_ghz to pole4_ghz and pole_q; ``tests/test_model.py``
   * - doc/records.rst held a column and a sentence that the committed script does not write,
       and the column was an average over codes, not a step.
     - misleading
     - records.rst is rewritten by the committed script; the column is gone, since a step
       needs all 16 codes.
     - ``make records``

Review of the bias and DC-loop repair plan
------------------------------------------

The review of the drawn macro found two faults in tia_bias and tia_dcr that no row could see
(findings 19 and 20 below). The repair plan read as follows. The bleed sense devices take their
gates from the replica's trip point vt instead of ``in`` and ``inb``, so the bleeds no longer
follow the input inside the DC loop's band, and one sense serves both halves. The bleed
cascodes are gated from the rails, so the bleed mirrors keep their margin. The follower's gate
biases, which sit 0.05 to 0.21 V from the rails, are driven by servo amplifiers through source
followers with rppd pulls. The reference and Iu mirrors and the DC loop's amplifier tail move
to lower current density. The pm bench takes the loop gain from the real forward path, a
light-step bench holds the input's settling, and the op configuration reads every mirror, tail
and cascode of the two blocks.

A fresh reviewer with no part in the design read the plan against the specification and
findings 19 and 20, with the landed netlists and an exploration netlist of the first two items,
and ran the ac, pm, codes and light-step benches and operating points at tt, ss_cold, ff_hot
and two crossed corners. The trim, noise, psrr and model benches, the servos and mismatch runs
were not run. Findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The bleed cascode gated from vss keeps only about abs(Vtp) - v1: 31 mV at ff_hot and
       code 15, 41 mV at ff, 85 C and 1.14 V. Widening it, as the plan said, gives -11 mV;
       narrowing it to 6u lifts it to 83 mV but puts the mirror at -43 mV.
     - blocks the plan's own margin row
     - Fixed as the reviewer proposed: the PMOS bleed cascodes' gate vcg sits about 60 mV
       above ground, from 10 uA into rppd.
     - ``op.bias_cascode_margin_v`` at codes 0, 8 and 15 (signoff/op.toml)
   * - At ss_cold the code-8 ratio of the exploration netlist moved 5.2 % between 1.14 and
       1.26 V, 1.2 to 1.4 steps, because the replica's current does not follow M1's over the
       supply; the landed design moves 1.3 % (0.78 steps).
     - blocks the supply row
     - Open after three recorded attempts. A replica built as one finger of each device of
       the right half follows the core within 1 mV, yet the built design moves 2.4 steps at
       ss_cold, where the core's low loop gain sets the balance (design notes, tia_bias, "The
       trim over supply with bleeds from the replica").
     - ``supply.supply_move_steps``, row trim_supply (pending)
   * - At ss, -40 C and 1.26 V the codes bench's operating point fails on netlists next to the
       plan; the transient fallback finds the normal state, so the solver, not the circuit, is
       at fault.
     - blocks a row that cannot run
     - Guesses in terms of the supply within 50 mV of every corner's operating point, and
       each code's point guessed from its solved neighbour; the supply bench guesses its
       1.26 V point from the 1.14 V one. No transient fallback is allowed.
     - codes at every corner and over the 20-seed mismatch runs; supply at tt, ss_cold and
       ff_hot
   * - Item 2 without item 1 (sensing at ``in`` with rail-gated cascodes) latches at ss_cold:
       ``in`` holds at 0.930 V with 80 mV between von and vop after a light step.
     - risks a real part
     - The two items landed together.
     - lightstep bench at ss_cold
   * - The light-step bench with 1 ns edges stops on "timestep too small" on the landed
       netlist, and ``in`` measured against its own final value passes a latched state.
     - misleading
     - The bench integrates with first order, and measures ``in`` against the operating point
       at the step's photocurrent, found before the transient.
     - lightstep bench; ``tests/test_lightstep_post.py``
   * - The plan expected the loop's crossover to rise about fourfold at ss_cold; it rises 1.15
       to 1.4 times (17.8 to 34.6 kHz landed, 24.9 to 39.8 kHz on the exploration netlist).
     - cosmetic
     - Corrected; the exploration netlists kept 80 to 95 degrees of margin at every corner.
     - pm bench, row dcr_phase_margin
   * - Finding 19: the bleeds follow ``in`` below about 160 kHz, so the forward path at ss_cold
       is 12.3 to 12.9 dB below its 10 MHz value, the loop is weaker than the old pm bench
       said, and ``in`` creeps after light steps.
     - risks a real part
     - The sense devices sit at vt, so the bleeds no longer follow the input. The pm bench
       takes L = Zfwd/Zcl - 1 with the sink gate held by a bench capacitor, and the planted
       fault on the loop's output low-pass must fail the light-step row.
     - rows forward_flatness, light_step_input, light_step_outputs, startup_input and
       dcr_phase_margin in the signoff run of commit 3ae9d1f
   * - Finding 20: bleed mirrors, trim steps, the servo's output device, the follower-bias
       sink and the DC loop's tail run in triode.
     - risks a real part
     - Mirrors at lower density, bleed cascodes gated near the rails, the follower's gates
       driven by servos through source followers, and the DC loop's tail from a diode at
       its own density.
     - signoff/op.toml rows bias_reference_margin to replica_input_margin in the signoff run
       of commit 3ae9d1f; supply.supply_move_steps (pending)

.. review figures: written by doc/review_figures.py

Figures of the signoff run of commit 3ae9d1f on the development machine: operating points from the op bench (signoff/op.toml, on the
schematic, whose DC point the capacitance-only extraction keeps) and the last five rows from
the ac bench (signoff/tia.toml, with tia_core and tia_hpbuf extracted).
The number after each figure is the finding that it measures: 1 to 9 in the order of the first table, 10 to 16 as numbered in the second.

.. list-table::
   :header-rows: 1

   * - Figure (finding)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - left stack current (uA) (5)
     - 409
     - 227
     - 102
     - 921
     - 710
   * - right stack current (uA) (5)
     - 401
     - 223
     - 98.8
     - 898
     - 694
   * - left G (mS) (5)
     - 7.09
     - 4.53
     - 3.31
     - 10.4
     - 10.8
   * - right G (mS) (5)
     - 6.92
     - 4.44
     - 3.26
     - 10
     - 10.5
   * - least Vds - Vdsat of M1, M2, M5, M6 (V) (10)
     - 0.0329
     - 0.0413
     - 0.0532
     - 0.00952
     - 0.0271
   * - least Vds - Vdsat of M3, M4, M7, M8 (V) (10)
     - 0.142
     - 0.133
     - 0.245
     - 0.0439
     - 0.146
   * - V(inb)/V(in) at 10 MHz (real part) (11)
     - -0.813
     - -0.815
     - -0.893
     - -0.843
     - -0.807
   * - M3 current (uA) (12)
     - 138
     - 75.6
     - 30.1
     - 307
     - 245
   * - follower current (uA) (11)
     - 222
     - 129
     - 59.1
     - 484
     - 372
   * - v1 (V) (5)
     - 0.271
     - 0.265
     - 0.214
     - 0.334
     - 0.278
   * - vdd - v2 (V) (5)
     - 0.275
     - 0.268
     - 0.197
     - 0.355
     - 0.284
   * - M9 Vds - Vdsat (V) (6)
     - 0.471
     - 0.431
     - 0.479
     - 0.451
     - 0.51
   * - M10 Vsd - Vsdsat (V) (6)
     - 0.43
     - 0.401
     - 0.462
     - 0.404
     - 0.463
   * - vdd - vbsn (V) (6)
     - 0.184
     - 0.169
     - 0.124
     - 0.226
     - 0.195
   * - vbsp (V) (6)
     - 0.0958
     - 0.0853
     - 0.0556
     - 0.145
     - 0.112
   * - pair overdrive (V) (1)
     - 0.311
     - 0.31
     - 0.295
     - 0.335
     - 0.326
   * - pair Vds - Vdsat (V) (1)
     - 0.288
     - 0.305
     - 0.372
     - 0.209
     - 0.277
   * - tail Vds - Vdsat (V) (1)
     - 0.167
     - 0.0543
     - 0.113
     - 0.223
     - 0.273
   * - monitor ratio at code 8 (dB) (2)
     - -0.0881
     - -0.0269
     - 0.974
     - -0.167
     - -0.158
   * - peaking (dB) (16)
     - 0.0104
     - 0.00226
     - 1.09
     - 0.0221
     - 0.0262
   * - bandwidth (GHz) (16)
     - 1.66
     - 1.14
     - 1.03
     - 1.86
     - 2.42
   * - transimpedance (dBOhm) (16)
     - 68.5
     - 70.2
     - 66.5
     - 68.1
     - 65.6

.. end of review figures
