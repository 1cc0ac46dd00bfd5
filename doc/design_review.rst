Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working by
hand from the requirements, the plan and the kit's model cards; nothing was simulated in
that round. A second reading of the plan later added the last two rows. Each row names the
bench or row of ``signoff/tia.toml`` that now covers it. Rows that are not met yet stand in
``signoff/pending``. Later rounds follow the first table: a reading of the first macro
(findings 10 to 16), two reviews of the first core repair, one of its plan on exploration
netlists and one of the built netlists, a reading of the drawn core and of the model, and the
reviews of the plans that repaired the bias and DC loop and then the core (findings 17 to 22 of
the review of the drawn macro).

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
       extraction, where a 0.6 pF pole at vop first met peaking at ss_cold (see the design
       notes, "Extraction raised the peaking"); the core repair replaced it (finding 17).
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
     - not changed beyond the feeds below at first; the core repair gave the margin (the n-well
       bias and RD), and the lane's routing is left to the level above.
     - rows wiring_bandwidth and wiring_peaking (the wiring bench, with the drawn cells' wiring
       capacitance 20 % up) at every corner in the signoff run of commit e8c031a
   * - M10's own well on inb has no capacitance in the extraction, about 19 fF by the kit's
       well diode; with it ss_cold was at 1.022 GHz and 1.43 dB (1.020 GHz and 1.39 dB on
       the final layout).
     - risks peaking
     - 19 fF from inb to vss in tia_top since the core repair, so every bench carries it.
     - every row of signoff/tia.toml in the signoff run of commit e8c031a
   * - The comment said in and inb enter the resistor array at mirrored places; they do not,
       and the von and vop leads cross the array side by side (2.1 fF).
     - wrong comment; small coupling
     - comment corrected. Removing all four anti-phase couplings moves ss_cold by
       0.15 dB and 1.7 % of bandwidth, not one-signed, so the chains were left. The redrawn
       core keeps 2.2 fF from von to vop, in parallel with RD.
     - rows bandwidth_margin and peaking_margin at every corner, extracted with the coupling,
       in the signoff run of commit e8c031a
   * - The feeds of the dummy load ran 41.5 um under the plates of xcb2 and xcb4: 2.7 and
       2.8 fF from v5 to g7 and from v6 to g8, worth 0.15 dB of peaking at ss_cold.
     - risks peaking
     - feeds taken below xcb2 and above xcb4: 0.13 and 0.39 fF.
     - row peaking at ss_cold
   * - Found after this review, outside this project's runs: the Metal5 plates of the
       capacitors stacked in each column stood 0.3 um apart over 26 and 36 um, under the kit's
       0.6 um beside lines wider than 10 um (M5.f), three times in tia_core and once in
       tia_hpbuf; the kit's deck, and so signoff's DRC, did not flag them.
     - blocks fabrication
     - the capacitors of a column 1.8 um apart, their plates 0.6 um.
     - ``make wide-space`` in ``make test``, with its planted case
       ``tests/faults/mim_plates_close.patch``; signoff's DRC does not cover it, so listed as
       ``wide-metal-space``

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
       the right half follows the core within 1 mV, yet the built design moved 2.4 steps at
       ss_cold, where the core's low loop gain sets the balance (design notes, tia_bias, "The
       trim over supply with bleeds from the replica"). Met since the core repair, whose n-well
       bias holds the stack current at ss_cold (design notes, tia_bias, "The trim over supply
       with the n-well bias").
     - row trim_supply at tt, ss_cold and ff_hot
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
       of commit 3ae9d1f; row trim_supply since the core repair

Review of the core repair plan
------------------------------

The review of the drawn macro found that the halves were equal only below about 100 MHz,
that the core rejected the supply by 4 to 8 dB, that ss_cold kept 2 % of bandwidth, and that
crossed and mismatched cases failed (findings 17, 18, 21 and 22 below). The repair plan read as
follows. The capacitor on vop alone is removed. The peaking is damped by one resistor RD across
von and vop, which loads only the differential mode and carries no DC current because the DC
loop nulls von - vop, with CF grown equally on both halves for the fast corners. At the slow
corners the core's PMOS devices get a forward body bias: their n-well moves to a new net vnw,
which tia_bias pulls below vdd by current subtraction (a copy of iref against the trip-point
unit current Iu), so the stack current rises where ss_cold and ss_hot lack gain-bandwidth while
tt and the fast corners stay as they were. The psrr bench prints the supply's gain to ``in``,
``inb``, von, vop and their difference. Own rows hold the outputs' balance at 0.5 and 1 GHz,
the flatness, bandwidth, peaking and gain with margin, and the power at every corner. The core
is redrawn.

A fresh reviewer with no part in the design read the plan against the specification and the
four findings, with the landed netlists and exploration netlists of the plan (the extracted
core of the previous layout with devices removed or added by hand), and ran whole-lane ac,
noise, psrr and operating points at the five corners, tt at 1.14 V and the crossed corners, a
power-up transient, and eight mismatch seeds at ss_hot. The pm, codes, trim, supply, THD and
light-step benches, the 20-seed mismatch rows, RNW as a kit resistor, the generator's step
response and the layout were not run. Findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A threshold on Iu cannot bias ss_hot enough while staying off at tt with a loop gain
       below one: with the plan's clamp ss_hot got 0.18 V and 1.098 GHz against the 1.15 GHz
       row, and the generator also came on at tt (54 mV) and at tt with 1.14 V (0.125 V).
     - blocks the bandwidth margin row at ss_hot
     - The shortfall is mirrored sixteenfold and the sink clamped at 11 uA, with the threshold at
       20 uA, between Iu at ss_hot and at tt with 1.14 V: ss_hot gets 0.30 V and ss_cold
       0.42 V, tt with 1.14 V about 0.11 V and tt itself none. The loop gain then reaches about
       1.6; a threshold at 29 uA with a fourfold mirror kept it below one but moved the trim
       0.93 steps over the supply at tt (design notes, tia_bias, "The trim over supply with the
       n-well bias").
     - rows bandwidth_margin, peaking_margin, trim_supply and nwell_loop_margin at every
       corner; op.body_bias_v
   * - vnw does not start at vdd: before Iu flows the full shortfall pulls vnw down, to
       0.63 V below vdd at ss_hot on a generator without a clamp, where the kit's pnpMPA gives
       about 7 uA of substrate current.
     - risks a real part
     - The sink is clamped at 11 uA into 34 to 42 kohm, so vnw stays within 0.47 V of vdd at
       every corner and at power-up (about 15 nA of substrate current at 85 C).
     - row body_bias_startup (startup bench) at every corner
   * - The vbp follower's body on vnw reverse-biases it at tt and the fast corners and puts
       M6 in triode at ff_hot (-27 mV).
     - risks a real part
     - Not built. The PMOS cascodes M4 and M8 share the input devices' n-well, so v2 and v6
       follow the lower threshold of M4 and M8 only where vnw is pulled down.
     - signoff/op.toml rows input_margin and cascode_margin at every corner
   * - Peaking at the fast corners and bandwidth at ss_hot pull CF in opposite directions:
       with RD of 4 kohm, ff_cold peaks 1.25 dB, and larger CF costs ss_hot its bandwidth.
     - blocks the peaking or the bandwidth margin row
     - RD is rsil (4.5 kohm at 27 C), whose temperature coefficient damps the cold corners
       harder and leaves ss_hot its bandwidth; CF is 5 um.
     - rows peaking_margin and bandwidth_margin at every corner
   * - Gain fails at crossings: ss_cold_bcs reaches 60.1 to 62.6 dBOhm against 64 whichever
       body bias, and ff_cold_low 64.31 dBOhm with RD.
     - blocks finding 22 at ss_cold_bcs
     - The output pair's loads were lengthened by 10 % (0.69 dB at every corner). ss_cold_bcs
       stays short of 64 dBOhm and is listed with its analysis and attempts (design notes,
       tia_core, "Gain at ss with best-case passives at -40 C").
     - make crossings (doc/crossings.rst); pending row crossing-ss_cold_bcs
   * - The supply reaches the core through vnw, which the exploration decks held ideal, and
       vnw moves with vdd at DC, which puts the trim over supply at risk.
     - minor
     - vnw is decoupled to vdd by 2 pF (cap_cmim), so it follows the supply at 100 MHz
       (+0.1 dB). The trim over supply improved: the supply bench moves 0.18, 0.25 and 0.26
       steps at tt, ss_cold and ff_hot (0.20, 2.38 and 0.84 before), in the signoff run of
       commit e8c031a.
     - psrr prints supply_vnw_db; row trim_supply
   * - Finding 17: a 0.6 pF capacitor on vop alone made the halves unequal above 100 MHz
       (outp and outn 5 to 18 % and 5 degrees apart at 0.5 to 1 GHz) and the response dip
       1.6 to 3.3 dB before it recovered.
     - the technique; risks a real lane
     - The capacitor is removed; RD across the outputs and the n-well bias damp and widen
       both halves alike.
     - rows output_balance_hf, output_phase_hf and flatness at every corner in the signoff run
       of commit e8c031a
   * - Finding 18: the differential output follows the supply by -6.6 to -8.9 dB at 100 MHz.
     - misses the stretch row
     - The follower's output sums the common-mode swing of v1 and v2, which the cross-coupled
       cascodes leave 2 to 3 times the supply, and misses the trip point's move by 0.07 to
       0.14 of the supply; the right half multiplies that by about 5. Three attempts are
       recorded (design notes, tia_core, "Supply rejection"); listed.
     - psrr prints supply_in_db to supply_vnw_db; stretch row supply_rejection; pending
       stretch-supply-rejection
   * - Finding 21: ss_cold kept 2 % of bandwidth and 0.28 dB of peaking on the extracted
       core, which M10's well, the rf wiring resistance and 20 % more wiring each used up.
     - risks the bandwidth and peaking rows after the lane is wired
     - The n-well bias raises the stack current at the slow corners, RD damps every corner,
       M10's well (19 fF) is in tia_top, and a bench runs the lane with the drawn cells'
       wiring capacitance 20 % up.
     - rows gain_margin, bandwidth_margin, peaking_margin, wiring_bandwidth and
       wiring_peaking at every corner in the signoff run of commit e8c031a
   * - Finding 22: ss_cold_bcs found a lopsided operating point (60.8 dBOhm, trim step 32 %),
       ff_hot_wcs and ff_cold_wcs failed the bandwidth by the first crossing, and 2 of 20 seeds
       at ss_cold missed the trim range.
     - risks yield
     - The crossings have an operating point at every code. The dip of finding 17 is gone. The
       right half's fixed bleed and the trim step were re-centred for the body-biased core.
       ss_cold_bcs stays 2 dB short of 64 dBOhm (design notes, tia_core, "Gain at ss with
       best-case passives at -40 C"); listed.
     - row trim_range_mismatch at tt, ss_cold and ff_hot in the signoff run of commit e8c031a;
       ``make crossings`` (doc/crossings.rst); pending crossing-ss_cold_bcs
   * - Mixes outside the eight crossings, best-case resistors at -40 C, also miss 64 dBOhm; the
       documents named ss_cold_bcs alone.
     - misleads a reader
     - Named in the documents; listed.
     - pending crossing-bcs-cold-not-run

.. review figures: written by doc/review_figures.py

Figures of the signoff run of commit c724b1b: operating points from the op bench (signoff/op.toml, on the
schematic, whose DC point the capacitance-only extraction keeps), the rows from the monitor
ratio to the dip from the ac bench and the last one from the psrr bench (signoff/tia.toml,
with tia_core and tia_hpbuf extracted).
The number after each figure is the finding that it measures: 1 to 9 in the order of the first table, 10 to 16 as numbered in the second, 17 to 22 as the review of the drawn macro numbers them.

.. list-table::
   :header-rows: 1

   * - Figure (finding)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - left stack current (uA) (5)
     - 416
     - 306
     - 184
     - 936
     - 715
   * - right stack current (uA) (5)
     - 408
     - 299
     - 177
     - 918
     - 702
   * - left G (mS) (5)
     - 7.13
     - 5.42
     - 4.79
     - 10.4
     - 10.8
   * - right G (mS) (5)
     - 6.99
     - 5.33
     - 4.72
     - 10.2
     - 10.6
   * - least Vds - Vdsat of M1, M2, M5, M6 (V) (10)
     - 0.0408
     - 0.0319
     - 0.0409
     - 0.0104
     - 0.0324
   * - least Vds - Vdsat of M3, M4, M7, M8 (V) (10)
     - 0.135
     - 0.0933
     - 0.206
     - 0.0361
     - 0.141
   * - V(inb)/V(in) at 10 MHz (real part) (11)
     - -0.859
     - -0.84
     - -0.877
     - -0.857
     - -0.855
   * - M3 current (uA) (12)
     - 141
     - 105
     - 58.1
     - 324
     - 244
   * - follower current (uA) (11)
     - 227
     - 163
     - 93.4
     - 493
     - 376
   * - v1 (V) (5)
     - 0.269
     - 0.274
     - 0.227
     - 0.329
     - 0.278
   * - vdd - v2 (V) (5)
     - 0.278
     - 0.267
     - 0.2
     - 0.355
     - 0.287
   * - M9 Vds - Vdsat (V) (6)
     - 0.469
     - 0.397
     - 0.437
     - 0.447
     - 0.509
   * - M10 Vsd - Vsdsat (V) (6)
     - 0.431
     - 0.423
     - 0.491
     - 0.407
     - 0.465
   * - vdd - vbsn (V) (6)
     - 0.181
     - 0.12
     - 0.0638
     - 0.22
     - 0.194
   * - vbsp (V) (6)
     - 0.0982
     - 0.0989
     - 0.0725
     - 0.149
     - 0.113
   * - pair overdrive (V) (1)
     - 0.313
     - 0.311
     - 0.296
     - 0.337
     - 0.327
   * - pair Vds - Vdsat (V) (1)
     - 0.266
     - 0.283
     - 0.351
     - 0.187
     - 0.255
   * - tail Vds - Vdsat (V) (1)
     - 0.165
     - 0.0529
     - 0.112
     - 0.222
     - 0.272
   * - n-well forward bias vdd - vnw (V) (21)
     - 0.00913
     - 0.3
     - 0.418
     - 0.0243
     - 0.00395
   * - monitor ratio at code 8 (dB) (2)
     - 0.0315
     - -0.206
     - 0.403
     - -0.277
     - -0.0342
   * - peaking (dB) (16)
     - 0.784
     - 0.729
     - 0.98
     - 0.557
     - 0.659
   * - bandwidth (GHz) (16)
     - 1.55
     - 1.19
     - 1.25
     - 1.86
     - 2.23
   * - transimpedance (dBOhm) (16)
     - 68.6
     - 70.4
     - 67.1
     - 68.3
     - 65.7
   * - imbalance of outp and outn at 0.5 and 1 GHz (%) (17)
     - 0.324
     - 1.09
     - 1.51
     - 0.342
     - 0.22
   * - phase error of outp and outn at 0.5 and 1 GHz (deg) (17)
     - 0.121
     - 0.38
     - 0.391
     - 0.372
     - 0.0777
   * - deepest dip below the 10 MHz value (dB) (17)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply rejection of the differential output over a single one at 100 MHz (dB) (18)
     - 7.67
     - 6.8
     - 5.79
     - 8.61
     - 4.73

.. end of review figures
