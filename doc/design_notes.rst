Design notes
============

The macro is five SPICE subcircuits, each described below with its function, its devices and
the reason for each size, its hazards, and the failures met while it was designed, each with its
cause and its fix. The layout of the two drawn cells, the model and the benches follow.

Figures come from simulations at the corner named, of the design as it stood at that step,
with the benches of ``signoff/tia.toml`` or with private design decks that are not part of
the project; they are not figures of the final design unless a named run is given. Entries
under "Drawn core and high-pass", and the bench entries that say they ran on the extracted core,
simulate tia_core and tia_hpbuf as extracted from the layout, the others the schematic. The
final design's figures are in the results of the README and in the design review. Each block's
failures are listed in the order they were met. Those that begin "In the first macro" describe
commits 4447140 to e3465ad; the weak follower, rf2 at 1.46 times rf1, the narrow cascodes and
the long-diode cascode bias that they describe were replaced in the core repair, and the
entries that describe them say what replaced them.

tia_core
--------

tia_core holds the two cascode inverter halves. The photodiode drives the left half (M1 to M4)
at ``in``, and rf1 feeds von back to it. The right half (M5 to M8) is equal to the left one. It
is driven at ``inb`` by the follower of tia_hpbuf and produces vop, the inverted output, through
rf2. Each cascode's gate is AC coupled to the source of the opposite cascode (CB1 from v5 to g3,
CB2 from v1 to g7, CB3 from v6 to g4, CB4 from v2 to g8) and biased from vbn or vbp through RB1
to RB4. The bleeds of tia_bias take about two thirds of the left input devices' current at v1
and v2 and a little less at v5 and v6, so the cascodes carry the rest and their
transconductance is near a quarter of the input devices'. RD, a rsil resistor across von and
vop, damps both halves alike, and it loads only the differential mode. The nodes v1, v2, v5 and v6 are ports, so that the bleeds and the high-pass
reach them. A dummy load on v5 and v6 matches the high-pass that tia_hpbuf puts on v1 and v2.

The stack current is set by the inverter's trip point. The PMOS devices of both halves share
one n-well on the port vnw, which tia_bias pulls below vdd at the slow corners, where the trip
point alone would leave the stack too little current for the bandwidth. The forward body bias
lowers the PMOS threshold and raises the current there; at tt and the fast corners vnw stays
within about 30 mV of vdd.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Instance
     - Size
     - Reason
   * - xm1 (M1)
     - NMOS 18u/0.18u, 12 fingers
     - Left input device. Its 1.5u fingers are those of the bleed sense devices, so the sensed
       share tracks. At L = 0.18 um the threshold is lower than at 0.13 um and G spreads three
       times over the corners instead of five (see "Stack current spreads sixteen times, not
       three").
   * - xm2 (M2)
     - PMOS 45u/0.18u, 12 fingers
     - Left input device, as M1. Its n-well is vnw.
   * - xm3 (M3)
     - NMOS 10u/0.13u, 4 fingers
     - Cascode at about 35 % of the input current (the bleeds take the rest), at low density
       and saturated at ff_hot.
   * - xm4 (M4)
     - PMOS 25u/0.13u, 8 fingers
     - Cascode, as M3. It shares M2's n-well, so v2 drops with the body bias and M2 keeps its
       margin (see "Body bias on the input row alone took the input devices' margin").
   * - xm5 to xm8 (M5 to M8)
     - as M1 to M4
     - The right half is equal to the left one.
   * - xrf11 to xrf18 (rf1), xrf21 to xrf28 (rf2)
     - rsil 0.5u x 10u, eight in series
     - 1.2 kohm at tt. The eight segments are simulated as drawn, each end's contact adding
       9 ohm. rf2 equals rf1 since the follower carries the inversion.
   * - xcf1, xcf2
     - cap_cmim 5u x 5u
     - Damp the input pole at tt and the fast corners.
   * - xrd1 to xrd10 (RD)
     - rsil 0.5u x 30u, ten in series
     - 4.2 kohm at tt across von and vop, both halves alike. Its temperature coefficient damps
       the cold corners harder and leaves ss_hot its bandwidth (see "Damping shared by both
       halves").
   * - xcb1 to xcb4 (CB1 to CB4)
     - cap_cmim 26u x 26u (1 pF)
     - Cross-coupling. 1 pF against 250 kohm puts the corner near 0.6 MHz.
   * - xrb1 to xrb4 (RB1 to RB4)
     - rhigh 0.5u x 84u (250 kohm)
     - Bias of the cascode gates, with CB1 to CB4.
   * - xta3, xta4, xta7, xta8
     - NMOS 1u/0.5u, off
     - Antenna ties. The cascode gates' capacitor plates collect charge in processing, and the
       drain of an off NMOS is the diode, because the kit's dantenna stalls the start-up
       transient.
   * - xccd5, xccd6
     - cap_cmim 36u x 36u
     - Dummy load on v5 and v6: the high-pass capacitor into its bias resistor, as on v1 and
       v2, without the follower's gate.
   * - xrbd5, xrbd6
     - rppd 0.5u x 190u
     - Bias resistor of the dummy load, as RBB1 and RBB2 of tia_hpbuf.

Hazards
~~~~~~~

The stack current follows the trip point at tt and the fast corners and is raised by the n-well
bias at the slow ones. In the op bench of the signoff run of commit e8c031a (schematic) the left
half carries 184 uA at ss_cold (vnw 0.42 V below vdd), 306 uA at ss_hot (0.30 V), 416 uA at tt
and 936 uA at ff_hot, so every current that must scale with the stack is mirrored from it in
tia_bias.

At ff_hot the stack has little room: the input devices keep 10.4 mV of vds - vdsat and the
cascodes 36 mV (same run), because the stack carries 936 uA there and the body bias cannot lower
it.

The inverting gain V(inb)/V(in) is -0.84 to -0.88 on the extracted core (same run), not -1. The rest of vop comes through M7's
gate, and the trim balances the monitor ratio at code 8.

RD loads von as RD/2 only where vop moves opposite to it. Below the high-pass corner of tia_hpbuf
the right half no longer follows, so the DC loop's forward path at ss_cold steps by about 0.7 dB
between 100 Hz and 10 MHz (pm bench, forward_flatness), which its row allows.

The core turns a common-mode disturbance of its PMOS devices into a differential one (see
"Supply rejection"), so the supply and vnw must stay quiet alike on both halves.

The wiring resistance of rf1 and rf2 is not in the extraction (see "Contacts of the segmented
feedback resistor"). With the hand estimate of 60 and 50 ohm added to the extracted core,
ss_hot falls to 1.17 GHz and 0.69 dB and ss_cold to 1.22 GHz and 0.92 dB (exploration deck of
the whole lane on the extracted core, with the circuits of commit 03e6fc8).

Failures and fixes
~~~~~~~~~~~~~~~~~~

Stack current spreads sixteen times, not three
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, a self-biased 1u/2.5u inverter at L = 0.13 um carried 4 uA at ss_cold,
25 uA at tt and 66 uA at ff_hot, and its G spread from 0.17 to 0.83 mS. At 1.14 V and -40 C the
two thresholds nearly fill the supply, so the inverter sits in weak inversion. Any current that
is a fixed fraction of the reference current is wrong by a large factor at some corner: a fixed
90 uA trim bleed took all of the cascode current at ss_cold and left v1 at 1.1 V. Every current
that must scale with the stack now follows it. The bleeds are mirrored from sense devices at
each half's input, and the cascode and follower biases from Iu, the current of one 1u/2.5u unit
at the trip point of a replica of the right half.

The spread itself was cut by the length of the input devices. At L = 0.18 um the threshold is
lower than at 0.13 um, and a 1u/2.5u unit's G goes from 0.22 mS at ss_cold to 0.66 mS at
ff_hot, three times rather than five; its gate capacitance rises from 1.3 to 2.9 fF. With
twelve units at 0.13 um, ss_cold reached 61 dBOhm and 0.54 GHz; eighteen units at 0.18 um
reached 65 dBOhm and 1.1 GHz there, at 1.4 mW for the core at tt.

Right half input resistance is 1/G, whatever rf2 is
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, the follower drove the right half's input, whose resistance is RF2/A = 1/G
for a high-gain cascode, about 200 ohm at tt. With a follower that fit the headroom, alpha was
0.3 to 0.5, not the 0.75 to 0.8 of the plan. At low frequency the cross-coupled cascodes set
the inverting gain (the common mode of v1 and v5 carries the error), so the core still worked,
but the monitor ratio at code 8 came out near 0.75. rf2 was made 1.46 times rf1 and the
cascodes narrow (2.2u and 5.5u), so that the ratio sat near balance at mid-code. The core
repair replaced both: the follower now carries about the stack current, rf2 equals rf1 and the
cascodes are 10u and 25u (see "The follower did not carry the inversion" and "Input devices in
triode at the fast corners").

Peaking near 1.5 dB at tt, and the cascode width
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, the peaking was in vop, not in von: von stayed within 0.5 dB of its 10 MHz
value while vop rose by 3.2 dB near 700 MHz. At low frequency the cross-coupled cascodes set the
inverting gain; above about 100 MHz the direct path through v1 and the follower takes over, and
its gain grows as the cascodes widen. Cascodes of 2u, 2.2u, 2.5u and 3u at fifteen units gave
1.17, 1.30, 1.63 and 1.83 dB of peaking at tt and 0.90 to 1.08 GHz at ss_cold; 2.2u at eighteen
units met both with about 0.15 dB and 12 % to spare. The core repair widened the cascodes to
10u and 25u.

Feedback capacitors of 15 and 40 fF across the feedback resistors lowered the peaking at ff_hot
but not at tt, where it stayed at 1.5 dB, and cost bandwidth at ss_hot. The loop gain of the
left half, measured by double injection at rf1 in a private bench, showed that the follower's
gate load was the lever; the gate load at half the follower of the first cut gave about
59 degrees of margin.

Matched dummies on v5 and v6 raised the peaking
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, MOS capacitors sized to the follower's input capacitance on v5 and v6
raised the peaking at tt from 2.3 to 2.8 dB. The dummy is the high-pass capacitor into its bias
resistor, as on v1 and v2, without the follower's gate.

The inverting gain stalls below one
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Once the follower drove the right half, v5 moved against v1 and the cross-coupling halved the
impedance at v1: V(v1)/V(in) fell from 2.56 with a token follower to 1.5, and the inverting gain
stalled near -0.63 at tt with a monitor ratio of 0.85. The cascode current was lowered with
larger bleeds (about 70 % of the input current), so that gm3 is near a quarter of gm1. The
balance of the typical part at code 8 needed the left half's fixed bleed above the right half's
(2.96 and 2.64 times the sensed current). With equal fixed parts the ratio at code 8 was 0.92
at every corner, and balance fell at code 13.

The inverting path closes a loop through the cross-coupling
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the inverting path working, the left half's loop also runs through the follower, the right
half and CB1 back into M3's gate, and the closed loop peaked by 4.7 dB at tt. A token follower
brought it back to 0.9 dB, so the extra path is the cause. 53 fF of cap_cmim across each
feedback resistor damped it to 0.5 to 1.0 dB at four corners. On the extracted core this became
4.25 um capacitors with a 0.6 pF pole at vop (see "Extraction raised the peaking").

Peaking at ss_cold
^^^^^^^^^^^^^^^^^^

At ss_cold gm1 is 1.9 mS and the impedance at v1 about 1 kohm, so the pole at v1 and v2 (about
0.7 GHz) sits inside the loop; 50 fF more on those nodes raised the peaking from 2.5 to 4.0 dB.
Attempts, each at ss_cold with the other corners checked:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peaking at ss_cold
     - Cost elsewhere
   * - 49 fF, then 73 fF across the feedback resistors
     - 2.8 dB, 2.5 dB
     - none
   * - 96 fF across the feedback resistors
     - 1.74 dB
     - 0.87 GHz at ss_hot
   * - follower at 0.67 to 0.8 of its size
     - 1.94 to 2.07 dB
     - ratio 0.90 at tt
   * - bleed mirrors at half density, cascodes 16u and 6u
     - 2.14 dB
     - none
   * - a third of the sense devices at L = 0.13 um (less bleed at ss_cold)
     - 1.90 to 1.96 dB
     - ss_hot bandwidth 1.01 GHz
   * - input devices at L = 0.22 um
     - 2.03 dB
     - none that helps

The peaking row stayed listed at ss_cold, at 2.31 dB on the schematic. It was then met on the
extracted core with a pole at vop (see "Extraction raised the peaking"), which the core repair
replaced with RD and the n-well bias (see "The pole at vop made the halves unequal").

Feedback resistor value
^^^^^^^^^^^^^^^^^^^^^^^

The comment on rf1 gave 1.5 kohm, the value of the plan's budget. The kit's rsil model gives
1.31 kohm for 0.5u by 96u at tt (1.76 kohm at ss_hot, 0.90 kohm at ff_cold), which agrees with
V(in) - V(von) over the photocurrent, and the comment was changed to 1.3 kohm. The plan's
1.5 kohm was not adopted, because the bandwidth at ss_hot has no room for it. The segments of
10 um on the extracted core give 1.2 kohm at tt.

The pole at vop made the halves unequal
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The 0.6 pF capacitor on vop alone, added to meet peaking at ss_cold on the extracted core, made
vop 49 % smaller than von at 0.5 GHz and 71 % at 1 GHz at tt (schematic, exploration deck of
the whole lane at code 8), so outp and outn differed by 6 to 16 % in amplitude and 5 to 6
degrees in phase at 0.5 to 1 GHz, and the transimpedance dipped 3 dB below its 10 MHz value
between about 0.3 and 1 GHz before it recovered. The output pair then did the
single-ended-to-differential conversion that the technique exists to avoid. Without the
capacitor the halves agreed within 0.2 % at tt and ff_hot and 2 % at ss_cold up to 1 GHz, but
2.2 to 3.0 dB of peaking returned at every corner (3.8 dB at ss_cold on the extracted core).
The capacitor was removed. Damping now comes from RD across the outputs (see "Damping shared by
both halves") and bandwidth at the slow corners from the n-well bias (see "No gain-bandwidth to
damp with at ss_cold").

No gain-bandwidth to damp with at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Without the pole at vop, the extracted core reached 1.12 GHz at ss_cold with 3.8 dB of peaking.
Damping that to 1 dB at the same natural frequency would leave about 0.94 GHz. CF alone did not
damp ss_cold (7 um plates left 3.3 dB), because the peak there comes from the pole at v1, where
the cascode carries 30 uA and gm3 is near 1 mS against v1's plates, and not from the input
pole that CF acts on. The input devices already run in weak inversion at ss_cold (G/I near 32 per
volt), so only more current raises G there. The PMOS devices of the core were moved to an n-well
of their own, vnw, which tia_bias pulls below vdd where the trip-point unit current Iu falls
short of a fixed fraction of iref. A forward body bias of 0.4 V raised the stack current at
ss_cold from 102 to 172 uA and G from 3.3 to 4.5 mS (schematic). At tt and the fast corners Iu
exceeds the threshold, so vnw stays within 30 mV of vdd and the power at ff_hot is unchanged.

Body bias on the input row alone took the input devices' margin
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With only M2 and M6 on vnw, the trip point rose by about 30 mV at ss_cold while v2 stayed a
follower's Vsg above vt, so M6 fell to -10 mV of vds - vdsat at 0.4 V of body bias. Putting the
vbp follower's body on vnw instead reverse-biased it at tt and the fast corners and put M6 in
triode at ff_hot (plan review). The PMOS cascodes M4 and M8 now share the input devices'
n-well, so their threshold falls with the same bias and v2 and v6 drop by it: M2 and M6 keep 51
and 35 mV at ss_cold, and nothing moves where vnw sits on vdd.

Body bias at power-up
^^^^^^^^^^^^^^^^^^^^^

Before Iu flows, the whole shortfall pulls vnw down. A generator without a clamp gave 0.63 V of
forward bias at ss_hot during the supply ramp, where the kit's pnpMPA model puts about 7 uA into
the substrate (plan review). The sink is now clamped at 11 uA into 34 to 42 kohm of rppd, so
the forward bias stays below 0.47 V at every corner, power-up included.

Damping shared by both halves
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A resistor across von and vop loads only the differential mode and carries no DC current, since
the DC loop nulls von - vop. With an ideal 4 kohm across the outputs of the extracted core and
the n-well bias at ss_hot limited to 0.13 V, ss_hot kept only 1.10 GHz while ff_cold still peaked
1.25 dB; larger CF helped ff_cold and cost ss_hot (exploration decks). With RD in rsil, whose
resistance rises 3100 ppm/K, the cold corners are damped harder than ss_hot: a 300 um strip (4.5 kohm at 27 C)
gave peaking of 0.58 to 0.87 dB and at least 1.20 GHz at every corner on the same decks, against
1.11 to 1.18 dB with an ideal 5 kohm. The threshold of the n-well bias was raised at the same time
so that ss_hot gets about 0.36 V (later set otherwise, see "The trim over supply with the n-well
bias" under tia_bias). RD costs 0.2 to 0.9 dB of gain, most at the cold corners, and the
output pair's loads were lengthened by 10 % to give the gain back (0.69 dB at every corner).

Gain at ss with best-case passives at -40 C
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ss, 1.14 V, -40 C with best-case passives rf1 is at its lowest and the devices at their
slowest, so the left half's voltage gain von/in is only 1.75 at 10 MHz and the transimpedance
about 0.64 RF. The crossing reached 61.3 dBOhm before this repair. Attempts, each on the
extracted core (exploration decks and plan review):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain at ss_cold_bcs
     - Why not further
   * - forward body bias of the PMOS devices (this repair)
     - 62.0 dBOhm (``make crossings``, commit e8c031a)
     - the clamp of 0.47 V, set by the substrate current at power-up
   * - body bias to 0.69 V (plan review's generator)
     - 62.6 dBOhm
     - 0.83 V of forward bias at power-up
   * - no RD
     - 61.3 dBOhm
     - peaking 1.5 to 3.8 dB at the five corners

A further 2 dB asks for a larger rf1 and rf2, whose bandwidth cost at ss_hot and ss_cold the
margin rows cannot pay, or for a lower-TC feedback resistor, which the specification does not
allow (the feedback resistor is rsil). The crossing stays listed.

Supply rejection
^^^^^^^^^^^^^^^^

At 100 MHz the supply reaches ``in`` and ``inb`` alike within 1.5 to 2.7 dB (-6.0 and -8.7 dB
at ss_cold), but vop follows the supply nearly one to one (-0.2 to -1.5 dB) while von moves by
-5.6 to -6.1 dB (schematic, exploration decks). The left half's loop holds ``in`` at the trip
point, which moves by gm2/G of the supply. The right half's input is held by the follower, whose
output sums the supply's motion at v1 and v2. The cross-coupled cascodes cancel their own
transconductance for a common-mode change, so v1 and v2 swing 2 to 3 times the supply in
opposite directions, and the follower's sum misses the trip point's move by 0.07 to 0.14 of the
supply. The right half multiplies that miss by its gain of about 5. Attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Advantage of the differential output at tt, ss_cold, ff_cold
     - Why not further
   * - removing the pole at vop, and the n-well bias (this repair)
     - 6.4, 6.4, 4.9 dB (4.1 to 6.5 dB before)
     -
   * - M10 at 100u or M9 at 35u, to weigh v2 against v1 in the follower's sum
     - 7.9 to 8.9, 6.0 to 7.1, 5.4 to 6.2 dB
     - both follower devices carry the same current, so their transconductances stay alike
   * - 0.3 and 1 pF from vdd to ``inb``
     - 5.9 to 6.2, 5.9 to 6.3, 4.7 to 4.8 dB
     - ``inb`` does not move (the follower holds it at about 100 ohm), and the halves part
       (5.7 % at 1 GHz with 1 pF)

A fix would have to make the follower's output track the trip point's supply coefficient at
every corner, or hold the common mode of v1 and v2, which needs a common-mode loop. The stretch
row stays listed.

tia_hpbuf
---------

tia_hpbuf copies the left half's drain nodes v1 and v2 onto the right half's input ``inb``.
CC1 and CC2 couple v1 and v2 to the follower gates g9 and g10, which RBB1 and RBB2 bias at vbsn
and vbsp, with a corner near 0.8 MHz. M9 (NMOS from vdd) and M10 (PMOS to vss, in its own well
on inb) form a complementary source follower that carries about the stack current, so its gain
alpha into the right half's input resistance of about 1/G is near 0.45 at every corner. tia_bias
holds the follower's bias on the right half's trip point through a replica and a servo.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Instance
     - Size
     - Reason
   * - xcc1, xcc2 (CC1, CC2)
     - cap_cmim 36u x 36u (2 pF)
     - High-pass from v1 and v2. 2 pF against 100 kohm gives a 0.8 MHz corner.
   * - xrbb1, xrbb2 (RBB1, RBB2)
     - rppd 0.5u x 190u (100 kohm)
     - Bias of the follower gates, with CC1 and CC2.
   * - xm9 (M9)
     - NMOS 45u/0.3u, 5 fingers
     - About the stack current (18 Iu), so alpha is near 0.45 against the right half's input
       at every corner.
   * - xm10 (M10)
     - PMOS 75u/0.18u, 8 fingers
     - As M9. Its own well on inb removes the body effect.

Hazards
~~~~~~~

At ss_cold the follower's gate biases come close to the rails. In the op bench of the signoff
run of commit e8c031a (schematic) vbsp is 0.073 V and vdd - vbsn 0.064 V there, since the body
bias raises the stack current and the follower's current with it; the servos of tia_bias drive
them through source followers, so no current source sits at these nodes.

The follower's gates and inb sit inside the TIA loop, so capacitance there raises the peaking
at ss_cold (see "What extraction moved"). M10's own well on inb carries about 19 fF by the kit's
well diode, which the extraction leaves out, so tia_top adds 19 fF on inb and every bench
carries it.

Under the full-scale THD tone the high-pass nodes shift their bias and follow with some
12 periods (240 ns) at ss_cold, so the trim bench reads THD over the last 5 of 40 periods and
requires them to agree with the 5 before.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Complementary follower headroom and speed
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, at L = 0.13 um the follower needed Vgs9 + Vsg10 near 1.2 V. At L = 1 um and
about 1 uA/um it fit in 0.94 V at ss_cold, but its gate capacitance (330 fF on v1 and 600 fF on
v2 for 100u/200u) put poles near 1 GHz inside the TIA loop; the loop gain measured by double
injection at rf1 had 50 degrees of margin at tt. Halving the follower raised the margin to
59 degrees at tt and 61 degrees at ss_hot, and the peaking fell from 1.9 to 1.4 dB at tt; the
first macro's final core used 40u/80u. The core repair replaced it with M9 at 45u/0.3u and M10
at 75u/0.18u (see "The follower did not carry the inversion").

The follower did not carry the inversion
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first macro's follower carried 39 uA at tt with 1.2 mS of gm9 + gm10, against about 5 mS of
input conductance of the right half, so V(inb)/V(v1) was 0.077 and V(inb)/V(in) -0.18; vop came
from M7's gate through the cross-coupling, and rf2 at 1.46 times rf1 hid the loss. The follower
now carries about the stack current (18 Iu; M9 45u/0.3u, M10 75u/0.18u), and V(inb)/V(v1) is
0.43 to 0.47 at every corner, with rf2 equal to rf1. At ss_cold the follower's gate biases reach
the rails (vbsp 0.05 V, vdd - vbsn 0.12 V) and its current falls to about half of 18 Iu.

tia_bias
--------

tia_bias derives every bias of the macro from the trip point of a replica and from the
reference current. It contains six parts.

The replica is one finger of each device of the right half: the input devices at the core's
finger widths and the cascodes at the right half's current density. Its output vt is the trip
point, and it follows the core's to within a millivolt. One 1u/0.18u unit at vt gives Iu, which
a PMOS diode (pb) and an NMOS copy (nb) distribute to every bias that must follow the stack.

The trim bleeds follow the input devices' current over the corners, but not the input's
signal. One sense device of the core's input shape sits at vt under a cascode like the core's
and feeds a PMOS diode (pl). Its filtered copy plf sets the PMOS bleeds into v1 and v5, and half
of it, turned round by an NMOS diode (nlf), sets the NMOS bleeds out of v2 and v6, so both
bleeds of a half come from one sense. The left half bleeds 2.4 sensed currents fixed, the right
half 1.93, and each half four binary-weighted steps of 0.0319 of a sensed current, switched by t0
to t3 on the left and by their inverse on the right. Each bleed reaches its core node through
one cascode gated near a rail: the PMOS cascodes on vcg, about 60 mV above ground, and the NMOS
ones on vdd. The bleed mirrors' drains then sit half a volt from the rail.

The cascode-gate bias sets vbn so that v1 sits a follower's Vgs below vt, and vbp so that v2
sits a PMOS follower's Vsg above it, so v1 and vdd - v2 rise with the input devices' overdrive. A
rise of vt raises vbn and vbp, so no loop through the replica is positive.

The follower bias holds the follower of tia_hpbuf on the right half's trip point. Two servo
amplifiers drive its gates through source followers, because vbsn sits 0.13 to 0.23 V below
vdd and vbsp 0.05 to 0.15 V above ground, where no current source can stay saturated. Servo B
holds the source of a PMOS copy of M10, fed with 0.2 Iu, on vt and drives vbsp through an NMOS
follower pulled down by rppd. Servo A holds the output fx of a push-pull replica of M9 and M10
at one fifth on vt and drives vbsn through a PMOS follower pulled up by rppd.

The reference lines take the 20 uA reference current into a long NMOS diode. PMOS copies of
20 uA into diodes give vbtail for the output buffer's tail, vbmon for the monitor sinks and
vbota for the DC loop's amplifier, and a copy of the DC loop's pedestal at one fifth gives
vbped. A 10 uA copy into rppd gives vcg.

The n-well bias sets vnw, the n-well of the core's PMOS devices and of the replica's. A copy of
the reference current (20 uA) meets a copy of Iu at node fs. Where Iu falls short, the
difference flows into an NMOS diode, and sixteen times it, clamped at 11 uA by a series device
on iref, pulls vnw down through 38 kohm of rppd from vdd. At tt and the fast corners Iu exceeds
the threshold, so vnw stays within 30 mV of vdd; at ss_hot and ss_cold it falls by about 0.30
and 0.42 V. A 1 Mohm filter with 2 pF to vdd lies between the generator and vnw. The
forward body bias lowers the threshold of the replica's PMOS devices
as much as the core's, so vt follows the core's trip point and Iu rises with the bias: the loop
through the replica is negative. Its gain reaches about 1.6 where the generator is between its
ends, and the servo bench holds its distance from -1. The filter's capacitor also keeps the well
on the supply at signal frequencies.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 25 53

   * - Instance
     - Size
     - Reason
   * - xmr5, xmr6
     - NMOS 1.5u/0.18u; PMOS 3.75u/0.18u
     - Replica input devices, one finger of M5 and M6. xmr6's n-well is vnw, as M6's.
   * - xmr7, xmr8
     - NMOS 2.08u/0.13u; PMOS 4.6u/0.13u
     - Replica cascodes near the right half's cascode density, which carries its bleeds, so the
       replica's drains sit near v5 and v6. xmr8 is in vnw, as M8, and a little narrower than
       the density asks, which keeps 50 mV across it at ff_hot.
   * - xmtn
     - NMOS 1u/0.18u
     - One unit at the trip point. Its current is Iu.
   * - xmpb, xmtp
     - PMOS 40u/1u, 8 fingers
     - PMOS mirror of Iu (pb), which copies it to the NMOS side. Low density for headroom.
   * - xmnb
     - NMOS 16u/1u, 4 fingers
     - Diode of the NMOS copy of Iu (nb).
   * - xsnl with xsnls and xsnlt
     - NMOS 3u/0.18u, 2 fingers, with 0.75u/0.13u and 0.75u/0.18u
     - Bleed sense at vt, a quarter of M1's width. A sixth of it at L = 0.13 um raises the
       bleed share at the fast corners, where the cascodes in strong inversion need more of it
       to reach balance, and sets how the balance at ff_hot moves with the supply (see "The
       trim over supply with the n-well bias").
   * - xcnl
     - NMOS 9u/0.13u, 3 fingers, gate on vbn
     - Sense cascode like the core's, so that the sense device sits at v1's drain voltage.
   * - xdpl
     - PMOS 60u/1u, 12 fingers, diode
     - Diode of the sensed current (pl), which the PMOS bleeds copy.
   * - xpnl, xdnl
     - PMOS 30u/1u, 6 fingers; NMOS 12u/1u, 3 fingers, diode
     - Half the sensed current into the NMOS bleeds' diode (nl), so that both bleeds of a half
       come from one sense.
   * - xrfl, xrgl
     - rhigh 0.5u x 335u (1 Mohm)
     - With xfpl and xfnl, keep the sense's noise out of the bleeds.
   * - xfpl, xfnl
     - cap_cmim 26u x 26u (1 pF)
     - As above.
   * - xmi0; xmo0
     - PMOS 144u/1u, 26 fingers; NMOS 57.6u/1u, 13 fingers
     - Fixed part of the left bleeds, 2.4 sensed currents.
   * - xm5n; xm5p
     - PMOS 115.8u/1u, 20 fingers; NMOS 46.32u/1u, 10 fingers
     - Fixed part of the right bleeds, 1.93 sensed currents, which puts the balance at code 8
       within -0.22 to +0.49 dB over the corners on the extracted core.
   * - xmia0 to xmia3, xmra0 to xmra3; xmob0 to xmob3, xmrb0 to xmrb3
     - PMOS 1.91u to 15.33u/1u; NMOS 0.76u to 6.13u/1u; binary-weighted
     - Trim steps, 0.0319 of a sensed current for t0 (about 0.8 % of the input current).
   * - xsa0 to xsa3, xsc0 to xsc3; xsb0 to xsb3, xsd0 to xsd3
     - PMOS and NMOS 1u to 8u/0.13u, binary-weighted
     - Switches of the steps, scaled with them. The left half's close on t0 to t3, the right
       half's on the inverted code.
   * - xca1, xca5
     - PMOS 24u/0.13u, 6 fingers, gate on vcg
     - One cascode keeps the mirror and switch capacitance off v1 and v5. Its gate near
       ground keeps the mirrors' drain half a volt below vdd.
   * - xco1, xco5
     - NMOS 6u/0.13u, 2 fingers, gate on vdd
     - The same for v2 and v6.
   * - xmcg, xrcg
     - PMOS 4u/2u from pref; rppd 0.5u x 10u
     - 10 uA into rppd, which sets vcg about 60 mV above ground.
   * - xin0 to xin3, xip0 to xip3
     - NMOS 0.5u/0.13u, PMOS 1u/0.13u
     - Static inverters that give the right half the inverted code.
   * - xmfv
     - NMOS 18u/0.3u, 3 fingers
     - Source follower from vt at half an Iu that sets v1 a Vgs below the trip point.
   * - xmxn
     - NMOS 24u/1u, 6 fingers
     - 1.5 Iu from nb, of which xmfn supplies one, so the follower carries half an Iu.
   * - xm3r
     - NMOS 2u/0.13u, diode
     - Cascode replica on the follower's source, which sets vbn.
   * - xmfn
     - PMOS 40u/1u, 8 fingers
     - Feeds vbn with Iu from pb, so that a rise of vt raises vbn.
   * - xmfq
     - PMOS 200u/0.5u, 32 fingers
     - PMOS follower from vt that sets vdd - v2.
   * - xmxp
     - PMOS 48u/1u, 12 fingers
     - 1.2 Iu from pb, of which xmfp takes one, so the PMOS follower carries a fifth of an Iu.
   * - xm4r
     - PMOS 5u/0.13u, diode
     - Cascode replica on the PMOS follower's source, which sets vbp.
   * - xmfp
     - NMOS 16u/1u, 4 fingers
     - Draws Iu from vbp, copied from nb.
   * - xm9r, xm10r
     - NMOS 9u/0.3u; PMOS 15u/0.18u, 2 fingers
     - Push-pull replica of M9 and M10 at one fifth, with its drains on the rails as in the
       real follower.
   * - xsv1 to xsv4, xpv1 to xpv4
     - NMOS 8u/4u, 2 fingers; PMOS 8u/8u, 2 fingers
     - Servo amplifiers A and B. Long devices for gain, as servo A's offset reaches vop
       multiplied by the core's gain. The loads' width keeps the inputs saturated at ss_hot,
       where the body bias raises vt.
   * - xsv5, xpv5
     - NMOS 4u/2u, gate on iref
     - Tails of the servo amplifiers, 2.5 uA each.
   * - xcsv, xcpv
     - cap_cmim 26u x 26u (1 pF)
     - Dominant pole of each servo, at its amplifier's output.
   * - xsaf, xrsa
     - PMOS 16u/1u, 4 fingers; rppd 0.5u x 48u
     - Source follower from servo A's output onto vbsn, pulled up to vdd.
   * - xm10s, xmfs
     - PMOS 1.9u/0.18u; PMOS 8u/1u, 2 fingers
     - Copy of M10 at its current density, fed with 0.2 Iu from pb, whose source servo B
       holds on vt.
   * - xpvf, xrpv
     - NMOS 0.5u/2u; rppd 0.5u x 48u
     - Source follower from servo B's output onto vbsp, pulled down to ground.
   * - xmir
     - NMOS 32u/2u, 8 fingers, diode
     - Takes the reference current, at low density so the mirrors keep their headroom.
   * - xmp0, xmpr
     - NMOS 32u/2u, 8 fingers; PMOS 8u/2u, 2 fingers, diode
     - Copy of the reference current into the PMOS reference pref.
   * - xmt1, xmm1, xmo1
     - PMOS 8u/2u, 2 fingers
     - 20 uA each from pref.
   * - xmtd, xmmd
     - NMOS 2u/1u, diode
     - The 20 uA diodes of vbtail and vbmon.
   * - xmod
     - NMOS 16u/1u, 8 fingers, diode
     - The 20 uA diode of vbota, at low density so that the DC loop's tail keeps its headroom.
   * - xmpd
     - NMOS 32u/2u, 8 fingers
     - 20 uA from iref into the pedestal's reference leg.
   * - xmpe, xrpe
     - PMOS 5u/0.3u, 2 fingers; rppd 1u x 44u
     - A copy of the DC loop's pedestal at one fifth, which gives vbped.
   * - xfbt
     - PMOS 8u/2u, 2 fingers, from pref
     - The threshold of the n-well bias, 20 uA, against Iu. It lies between Iu at ss_hot and
       at tt with 1.14 V, so tt keeps its own current.
   * - xfbu
     - NMOS 16u/1u, 4 fingers, from nb
     - Iu, which the threshold meets at fs.
   * - xfbd, xfbm
     - NMOS 1u/1u, diode; NMOS 16u/1u, 4 fingers
     - The shortfall of Iu, mirrored sixteenfold onto vnw.
   * - xfbl
     - NMOS 17.6u/2u, 4 fingers, gate on iref
     - Clamps the sink at 11 uA, so vnw stays within 0.47 V of vdd, at power-up too.
   * - xrnw
     - rppd 0.5u x 75u (38 kohm)
     - The generator's pull-up to vdd.
   * - xrnf, xcnw
     - rhigh 0.5u x 335u (1 Mohm); cap_cmim 36u x 36u (2 pF) to vdd
     - Filter between the generator and vnw, with its corner near 80 kHz (see "Noise of the
       n-well bias").

Hazards
~~~~~~~

The replica's output vt feeds the biases of its own cascodes and, through the sense, every
bleed. Every loop through it must be negative; a positive one latched at ss_cold (see "Bias
replica latched through its own cascode biases"). The macro's loops also give ngspice several
DC solutions, and the servos made the solver's path harder (see "Operating points of the
servos at ss_cold").

Every mirror, tail and cascode of tia_bias and tia_dcr keeps at least 50 mV of vds - vdsat at
code 8 with 0 and 200 uA and at codes 0 and 15 (signoff/op.toml). The least margins in the
signoff run of commit e8c031a, on the schematic, are:

.. list-table::
   :header-rows: 1

   * - Least vds - vdsat (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - references, mirrors and diodes
     - 143.9
     - 88.9
     - 73.1
     - 57.5
     - 163.5
   * - fixed bleeds
     - 269.6
     - 198.5
     - 265.2
     - 186.0
     - 299.1
   * - trim steps
     - 244.5
     - 176.9
     - 249.2
     - 175.0
     - 266.9
   * - bleed, sense and bias cascodes
     - 195.5
     - 138.7
     - 247.7
     - 78.8
     - 209.9
   * - servos and the follower replica
     - 143.9
     - 139.4
     - 156.8
     - 111.2
     - 190.6
   * - DC loop (tia_dcr)
     - 97.1
     - 82.3
     - 120.9
     - 54.7
     - 150.3
   * - replica cascodes
     - 148.5
     - 105.5
     - 218.5
     - 53.2
     - 152.1
   * - copies of the input devices (replica, sense)
     - 36.2
     - 33.0
     - 42.6
     - 14.3
     - 30.3

The worst corner is ff_hot, where the stack carries 936 uA a half and the body bias is off.
There the least reference margin is the diode xmir's own, and the replica's PMOS cascode keeps
53 mV at a width a little below the right half's cascode density. The copies of the input
devices sit where the core's input devices do and are held like them at zero (row
replica_input_margin); the core's own input devices keep 10.4 mV there.

The bleeds take most of the input current, so an error of a bleed is multiplied by
bleed/(1 - bleed) in the cascode current, and one sense serves both halves, so the halves' own
mismatch is not tracked. Because the bleeds follow vt and not ``in``, an offset of ``in``
against vt moves only the cascode's current; at ss_cold on the schematic of commit 3ae9d1f,
10 mV of offset moved M3's current by about half. Over the fixed-seed mismatch runs of the
signoff run of commit e8c031a the trim covers every seed at tt (5.61 to 17.7 %), ss_cold (2.25
to 18.3 %) and ff_hot (2.77 to 13.7 %), and the trimmed imbalance stays within 0.55 %, but the
size of a step spreads to 7.7 % in single samples at ss_cold (see "Trim step at ss_cold with the
body bias").

The n-well bias acts only where Iu falls short of 20 uA, so a part whose mismatch lowers Iu gets
body bias at tt too. vnw stays within 0.47 V of vdd in every case, the clamp's limit.

Servo A's offset reaches vop multiplied by the core's gain. The startup_offset row holds
start-up at 200 uA with 24 mV of offset on its amplifier in both polarities.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Replica inverter without cascodes misplaced the trip point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, a plain diode-connected inverter set its input devices at 0.6 V of drain
voltage, while the core's sat at 0.25 V. At L = 0.13 um the difference in drain-induced barrier
lowering moved the trip point enough to drive 53 uA through rf2 at tt, and the DC loop copied
the offset to the left half. The replica is now a copy of the cascode inverter (one ninth of
the final core) biased from the same cascode gates; its bleeds later gave way to narrower
cascodes (see "Bias replica latched through its own cascode biases").

No PMOS diode drops only 0.2 V
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, the cascode bias put a long PMOS diode between vdd and the replica cascode
to hold v2 0.25 V below vdd. Its threshold is 0.57 V even at L = 4 um, so v2 fell to 0.6 V and
the feeding NMOS went into triode. vbp then came from a PMOS replica at four times the core's
current density with its source on vdd, and the NMOS side kept a long NMOS diode (threshold
about 0.25 V) under a replica at the core's density. The core repair replaced the long diode
with followers from the trip point (see "Input devices in triode at the fast corners").

Follower bias from diode replicas was 2:1 out of balance
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, diode-connected replicas of M9 and M10 ran at 0.2 V less drain voltage than
the real follower. In weak inversion at L = 1 um that is a factor of two in current, so at
ss_cold the follower's two halves carried 43 and 16 uA and the difference flowed through rf2.
The follower bias is now a push-pull replica with its drains on the rails, held on the trip
point by a small servo amplifier.

Bias replica latched through its own cascode biases
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, vbn was fed by a PMOS gated at vt and vbp by an NMOS gated at vt. A rise of
vt then lowered vbn and vbp, which weakened the replica's NMOS cascode, strengthened its PMOS
one and raised vt further: at ss_cold the solver settled with vt at 0.74 V and the core's v6 at
0.02 V. vbn is now fed from the Iu mirror and vbp pulled by a current from a PMOS at vt, so both
loops are negative. The replica's own bleeds, also fed from Iu, were a second positive loop; its
cascodes are narrowed to the mid-code density instead.

Bleeds outran the input devices
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, with the bleeds a fixed share of the replica's current, ``in`` 30 mV below
the trip point at ss_cold left M1 carrying less than the bleed into v1. v1 rose, M3 cut off and
the left half ran on its PMOS side alone, a DC state that the loop accepted. Each half's bleeds
now follow its own input devices, sensed at ``in`` and ``inb``. Three details mattered. The
sense mirrors' pole was near 70 MHz, not the 100 kHz first assumed, and the bleeds carried the
signal (peaking 2.5 dB); an RC of 1 Mohm and 1 pF now filters each mirror. The sense devices at
0.6 to 0.8 V of drain voltage carried far more than a twelfth of the core's devices at 0.2 V;
each now sits under a cascode like the core's. Series limiters on the bleeds, biased like the
core's cascodes, removed the dead state but looked like a second cascode at signal frequency and
cut the bandwidth at tt from 1.5 to 1.2 GHz; they were taken out.

Trim steps of 9 % at the top codes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, with a step of 0.4 Iu the top codes left the cascode with 39 % of the stack
current, where the ratio moves fastest: the codes bench gave 2 % at code 0 and 8.9 % at code 15
at tt. The step became a quarter Iu over 1.25 Iu fixed, and rf2 rose from 1.2 to 1.4 times rf1
to keep the ratio centred. The range was then narrower, about +-6 % at tt and +-1.2 % at
ff_hot, where the cascodes are in strong inversion. Since the core repair a step is 1/24 of a
sensed current on a bleed of about 70 %, and rf2 equals rf1.

Trim acted on the wrong half
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro's final core, the left bleed alone moved the monitor ratio by 3 % over the
16 codes at tt, although inb followed the code by a third. The cross-coupling drives M7's gate
from v1, so M7 passes the inverting signal straight into vop and the right cascode sets the
inverting gain as much as the left one. The right half's bleed now runs on the inverted code
(four static inverters on the trim pins), which gave about 10 % of range at tt and 14 % at
ss_hot. At ff_hot, where the cascodes are in strong inversion, the range stayed near 2 % and its
sign reversed; the ratio at code 8 spread from 0.78 at ss_cold to 0.98 at ff_hot, so no single
centre covered every corner.

Input devices in triode at the fast corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

v1 came from a long NMOS diode, whose Vgs falls at the fast corners while M1's Vdsat rises: v1
was 0.137 V against 0.294 V of Vdsat at ff_hot. v1 is now a source follower's Vgs (10u/0.3u at
half an Iu) below the replica's trip point, so it rises with the input devices' overdrive
(0.19 V at ss_cold to 0.32 V at ff_hot), and vdd - v2 likewise from a PMOS follower. The 2.2u
cascodes ran at 133 uA/um and needed 0.9 V of Vgs; they are 10u and 25u now, at about 30 % of
the input current.

Bleed capacitance on v1 raised the peaking
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

An 80u PMOS mirror and four NMOS switches on v1 raised the peaking at tt from 1.30 dB (with ideal
bleed sources) to 2.16 dB. Each bleed now reaches v1, v2, v5 or v6 through one small cascode
(16u PMOS on vbp, 6u NMOS on vbn), with the mirrors and switches behind it. Cascodes gated at
the rails gave the mirrors more headroom but let the bleed follow ``in`` without limit, and
ss_cold then had a second DC state with ``in`` 126 mV above the trip point and M4 off; that
variant was dropped.

Sense devices too small for a 70 % bleed
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With 1.5u and 3.75u sense devices the monitor ratio at code 8 had a sigma of 5 % over 20 seeds
at tt, and the range missed balance in 2 of them, because the bleed's error is multiplied by
bleed/(1 - bleed) in the cascode current. The sense devices are a quarter of the input devices
now, and the range covered every seed at tt (4.1 to 15.3 %).

Trim centre low at ff_hot
^^^^^^^^^^^^^^^^^^^^^^^^^

At ff_hot the cascodes are in strong inversion, the ratio moved only 1 % a step and sat at 0.94
at code 8, so 8 of 20 seeds missed balance there. A third of the NMOS sense device is now at
L = 0.13 um, whose current rises at the fast corners and falls at ss_cold against L = 0.18 um,
so the share bled into v1 and v5 follows. With the PMOS sense split the same way, the two bleeds
of a half parted by 80 uA at ff_hot and pushed the outputs 60 to 70 mV below the inputs, so the
PMOS sense stays at L = 0.18 um.

Input devices at the edge of triode after the bleed changes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the bleeds re-centred, M2 and M6 sat 6 and 15 mV inside triode at ff_hot while M4 and M8
had 130 mV to spare, and M1 and M5 had 6 to 23 mV against 48 mV for the cascodes. The PMOS
follower that sets vdd - v2 is four times wider (200u) and the NMOS one that sets v1 1.8 times
(18u), which moved about 45 and 20 mV from the cascodes to the input devices.

Input-driven bleeds instead of mirrored ones
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A PMOS from vdd into v1 and an NMOS from v2 to ground, both gated by ``in``, would bleed a fixed
share with no mirror and add gm at v1. At 0.9 V of drain voltage their drain-induced barrier
lowering made the share 0.77 and 0.84 instead of 0.625, and an offset of ``in`` moves the two
cascode currents in opposite directions, so M4 was cut off at ss_cold. The idea was dropped.

Bleeds from the replica's trip point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bleeds sensed ``in`` and ``inb`` through 1 Mohm and 1 pF, so below about 160 kHz they
followed the input and cancelled most of the input devices' transconductance inside the DC
loop's band. The loop's forward path (photocurrent to von with the sink gate held) lay 12.3 to
12.9 dB below its 10 MHz value at ss_cold and 2.6 dB at tt (pm bench, row forward_flatness, on
commit 54af9eb), and ``in`` crept after a light step, 20 to 32 mV off its operating point 60 us
after the step at ss_cold (light-step bench on commit d0ac4db). The sense gates now sit on vt, one sense serves both halves, and
the bleed cascodes are gated near the rails. Gating the rail cascodes without moving the sense
latched at ss_cold on an exploration netlist (``in`` held at 0.93 V), so the two changes went in
together. The 1 Mohm and 1 pF now only filter the sense's noise.

Follower bias from servos and the replica of one finger
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

vbsn sits 0.13 to 0.23 V below vdd and vbsp 0.05 to 0.15 V above ground at every corner, since
M9 and M10 need 0.44 to 0.51 V of gate drive, and the kit's vdsat never falls below about
0.1 V (0.15 V at 85 C). No current source at these nodes can be saturated. The old bias took
vbsp from a diode fed by a sink (xmfb) that was in triode and carried 0.22 to 0.27 Iu instead of
0.45 Iu, and the servo's own output device was in triode at every corner, which left fx 11 to
14 mV below vt (operating points of commit d0ac4db). Each gate is now driven by a servo amplifier through a source follower with an
rppd pull, and the servo bench takes both loops' phase margins (rows servo_a_phase_margin and
servo_b_phase_margin). The old replica had fingers of 2 and 2.5 um against 1.5 and 3.75 um in
M5 and M6, and its cascodes carried its whole current at a lower density than M7 and M8, so its
drains sat 17 to 43 mV off v5 and v6. The replica of one finger of each input device, with
cascodes at the right half's density, follows the core within a millivolt.

The trim over supply with bleeds from the replica
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The supply bench prints the move of the code-8 ratio from 1.14 to 1.26 V in local trim steps
(row trim_supply, half a step, at tt, ss_cold and ff_hot). The bleeds from the sensed ``in``
moved 0.11, 0.78 and 0.16 steps there (codes bench on commit 54af9eb). Bleeds from vt no longer follow a shift of ``in``
against vt, and the DC loop's residual moves with the supply (tia_dcr, "Gain of the
five-transistor amplifier"). Three recorded attempts, each with the bleeds re-centred (fixed
parts, steps and sense):

1. Shared sense at vt, rail-gated bleed cascodes: ff_hot 1.03 steps. Ideal cascode gates that
   do not follow vdd left it at 1.04, so the mirrors' Early effect is not the cause.
2. The replica of one finger of each device: tt 0.16, ss_hot 0.02, ff_hot 0.81, ff_cold 0.36,
   ss_cold 2.1 steps.
3. The sense all at L = 0.18 um, exactly a quarter of M1: ff_hot 0.35, but tt 1.3 and ss_cold
   2.8 steps, and the bled share at ss_cold rose to 87 % (steps of 8 %).

The built bias is the second attempt with the servos, re-centred for the mismatch runs. At
ss_cold the move is not in the bias. The stack there runs at about a fifth of its tt current,
the sensed current rises from 20 to 51 uA between 1.14 and 1.26 V, and the right half's gain
vop/inb at 10 MHz doubles (2.5 to 5.0) while ``in`` and ``inb`` stay within 1.3 mV of vt (op and
ac at code 8 on the codes deck of commit dfc9fd2, core extracted). The
balance follows the two halves' low loop gains. Before the re-centring the move was 0.03 and
0.79 steps in two mismatch samples against 2.3 for the nominal part, so it rests on the
halves' balance rather than on one device. The row stays in the pending list with the figures
of the signoff run.

Operating points of the servos at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the servos and the rail-gated bleeds, the codes bench lost its operating point at some codes
at ss_cold, and under mismatch at the 1.26 V end of the supply move, where v2 collapsed during
source stepping. The servos' outputs (sa, pa and their mirrors) were left to the rails by the
old guesses. The guesses are now written in terms of the supply and lie within 50 mV of the
operating points at the five corners (benches/fixture.inc and benches/quiet.inc, as parameters
guess_NAME). The codes bench steps the code in Gray order and guesses each operating point from
the solved neighbour, the supply bench guesses the 1.26 V point from the 1.14 V one scaled with
the supply, and the start-up bench guesses its point with the servo offset from the one without
it. Every one of them is an operating point found by Newton's method from guesses, never a
transient fallback. Skipping the first Newton iteration (noopiter) helped one set of sizes and
broke another, and raising the iteration or stepping counts did not help.

Headroom at ss_hot with the body bias
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With vnw pulled 0.37 V below vdd at ss_hot, the trip point rose by about 30 mV. Servo B's input
device then kept 46 mV (code 0) and the DC loop's pedestal 32 mV of vds - vdsat (op bench,
schematic). The servos' PMOS loads were doubled in width, which lowers their Vsg, and the
pedestal's degeneration and its reference leg were shortened from 54 to 44 um, which lowers
the pedestal's source drop by 50 mV at the cost of 10 % more of its current noise. The replica's
PMOS cascode, now in vnw, kept 48.7 mV at ff_hot at its former width; at 4.6 um it keeps 53 mV,
while the replica's input devices keep 14 mV, as the core's keep 12 mV there.

Trim step at ss_cold with the body bias
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the body bias the trim acts harder at ss_cold: a step of 0.041 of a sensed current moved the
ratio by 3.37 % there (2.85 % at tt). At 0.0336 the range at ss_cold missed balance in one of 20
mismatch seeds (sample 19 by 0.29 %, extracted core), because that sample's trim moves the ratio
by only 1.7 to 1.8 % a step. At 0.0365 the step was 2.84 % at ss_cold and every seed was covered
(codes bench, extracted core), until the bleed sense moved to a sixth at 0.13 um (see "The trim
over supply with the n-well bias"), after which the step at ss_cold was 3.26 % (signoff run of
commit 03e6fc8). At 0.0319 it is 2.73 % and every seed is covered, the least by 2.25 % (codes
bench, extracted core, commit e8c031a). Over the mismatch run the size of a step spreads by
about 30 % either way at ss_cold, since the bleeds take about two thirds of the input current
and an error of the bleed is multiplied in the cascode's current, so single samples reach
7.7 % a step.

Noise of the n-well bias
^^^^^^^^^^^^^^^^^^^^^^^^

With vnw taken straight from the generator (38 kohm against 2 pF, a corner near 2 MHz), the
noise bench gave 286 nA at tt against 269 nA with vnw tied to vdd (schematic), because the
generator's noise reaches both halves' PMOS devices through their bulk alike, and the core turns
a common-mode disturbance of its PMOS devices into a differential one as it does the supply's
(see "Supply rejection" under tia_core). A 1 Mohm rhigh between the generator and vnw moves the
corner to about 80 kHz, below the noise band, and gave 270.7 nA. The well's leakage at 85 C
(tens of nanoamperes at 0.4 V) drops a few tens of millivolts across it.

The trim over supply with the n-well bias
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the threshold at 29 uA and the shortfall mirrored fourfold, the generator sat between its
ends at tt: vnw was 0.3 V below vdd at 1.14 V and 0.05 V at 1.26 V. The balance falls by about
1.1 % per 0.1 V of body bias (tt, vnw forced, schematic), so the supply bench moved 0.93 steps at
tt (2.09 %), 0.51 at ss_cold and 0.58 at ff_hot (signoff run of commit 54835bb, extracted core).
At a fixed body bias the balance at tt moves the other way with the supply, by -0.8 %. With the
threshold at 20 uA and the shortfall mirrored sixteenfold, tt gets 0.11 V at 1.14 V and none at
1.26 V, which cancels most of that, and ss_hot still gets 0.30 V: the supply bench moved 0.12,
0.04 and 0.44 steps at tt, ss_cold and ff_hot (schematic). The generator's loop gain then
reaches 1.6, and the servo bench holds its distance from -1. At ff_hot, where the bias is off,
the balance moved 0.53 steps on the extracted core with a third of the bleed sense at
L = 0.13 um, and -0.56 steps with none; a sixth at 0.13 um gave 0.06 steps. The right half's
fixed bleed was then re-centred from 1.87 to 1.93 sensed currents.

tia_dcr
-------

tia_dcr removes the photodiode's DC current. Low-pass filters of 200 kohm and 0.94 pF take the
DC of vop and von to a five-transistor amplifier with long NMOS inputs and a tail of about
3.5 uA. Its output, the sink's gate, carries the loop capacitor. The NMOS sink at ``in`` draws
current until the DC difference of vop and von is zero, and a PMOS pedestal of 100 uA into
``in`` keeps the sink conducting, so the loop corrects in both directions at zero photocurrent.
The pedestal's gate is filtered from vbped. A small PMOS guard from the sink's gate to ground,
gated by ``in``, is off in use and pulls the sink's gate down once ``in`` is pulled far below the
trip point. The pm bench takes the loop's phase margin on the real tia_top at 0, 100 and
200 uA of photocurrent as L = Zfwd/Zcl - 1 at von, where Zcl is the closed loop's
transimpedance and Zfwd the same with the sink gate held by a 1 F bench capacitor. The capacitor
opens the loop at AC and keeps its DC point. Because the photocurrent and the sink both act at
``in``, this is the loop's return ratio.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Instance
     - Size
     - Reason
   * - xrfp, xrfn
     - rhigh 0.5u x 68u (200 kohm)
     - Output low-pass. 200 kohm and 0.94 pF put the pole near 0.85 MHz.
   * - xcfp, xcfn
     - cap_cmim 25u x 25u (0.94 pF)
     - As above.
   * - xm1, xm2
     - NMOS 8u/16u, 2 fingers
     - Amplifier inputs, long for gain, at low density so that the tail keeps its headroom at
       ss_cold.
   * - xm3, xm4
     - PMOS 32u/16u, 8 fingers
     - Mirror load of the amplifier, long for gain and wide for a low Vsg.
   * - xm5
     - NMOS 2.8u/1u, 2 fingers, gate on vbota
     - Tail, 3.5 uA from the 20 uA reference at the vbota diode's density.
   * - xcl1 to xcl4
     - cap_cmim 100u x 100u each
     - Loop capacitor on the sink's gate, which sets the loop's dominant pole.
   * - xms
     - NMOS 4u/0.13u, 2 fingers
     - Sink at ``in``. Minimum L for the highest threshold, so that the gate range reaches the
       pedestal at ff_hot.
   * - xrs
     - rppd 4u x 2u
     - Degeneration of the sink.
   * - xmg
     - PMOS 0.5u/0.5u
     - Sink guard. Kept small, as its leakage at ss_hot with 200 uA of light loads the
       amplifier's output.
   * - xrpg
     - rhigh 0.5u x 170u (500 kohm)
     - Pedestal gate filter with xcpg. The reference leg's noise is filtered here because it
       would otherwise reach the input five times larger.
   * - xcpg
     - cap_cmim 52u x 52u (4 pF)
     - As above.
   * - xmp
     - PMOS 25u/0.3u, 10 fingers
     - Pedestal, five times the reference leg, 100 uA.
   * - xrp
     - rppd 5u x 44u
     - Degeneration of the pedestal, five times the width of the reference leg's.

Hazards
~~~~~~~

Once the sink draws more than the pedestal plus what the core's PMOS cascode can source (about
140 uA at ss_cold), pulling ``in`` down pulls von down too and the loop's sign reverses. A step
of photocurrent from 200 uA to zero reaches that state, because the sink is still set for
200 uA. The guard pulls the loop out of it, and its leakage must stay small.

The pm deck finds its operating point at 200 uA at the two crossed corners where the old bias
had none (ss at -40 C with bcs passives at 1.14 V, and with wcs passives at 1.26 V), with 78 to
89 degrees of margin in signoff sim runs of commit 3ae9d1f (schematic of the bias blocks,
tia_core and tia_hpbuf extracted).

The sink and pedestal put 118 to 148 nA of noise at ``in`` on a stand-in core, against 60 nA
in the plan's budget (see "Budgets of the plan not met").

Failures and fixes
~~~~~~~~~~~~~~~~~~

DC loop latches with the sink at full current
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, at ss_cold the operating point came out with the sink at full current,
``in`` at 0.09 V and M1 off. Once the sink draws more than the pedestal plus what the core's PMOS
cascode can source (about 140 uA at ss_cold), pulling ``in`` down pulls von down too, and the
loop's sign reverses. The same state follows a photocurrent step from 200 uA to zero, because
the sink is still set for 200 uA. Two first attempts failed. A short NMOS clamp at ``in`` on a
trip-point replica needed 20u to hold ``in`` and put its junction on the input, and a 360 uA
series limiter in the sink left too little headroom, so at 200 uA the sink's gate ran to the
rail at tt. The fix is a small PMOS guard from the sink's gate to ground with its gate on
``in``. It is off in use and pulls the sink's gate down once ``in`` is pulled far below the trip
point.

DC loop saturates at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, at ss_cold the stacks carried 30 to 45 uA and the pedestal 90 uA. Offsets
of 5 to 15 mV at inb needed a correction that the left half, in weak inversion, could take only
by moving far from its trip point, and the loop could end with the sink off. This was not
fixed; a pedestal that follows the stack current is the likely cure. A constant floor under the
follower's bias current was tried for alpha at ss_cold and raised the gain there by 1.7 dB but
cost ss_hot 4 % of bandwidth; it was not kept.

Sink guard leakage at ss_hot
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The sink guard was widened from 0.5u to 8u against the state with M1 off. At ss_hot with 200 uA
of light its gate sits only 0.28 V below its source, and its 23 nA of leakage at 0.5u grew to
about 0.4 uA, a load on the 3 uA amplifier's output: the core outputs stayed 21.7 mV apart after
start-up (2u: 11.2 mV, 0.5u: 6.6 mV, limit 10 mV). The guard is back at 0.5u. The state with M1
off is reached only through a failed operating point, which now stops the deck, and at one
crossed corner (Crossed corners).

Gain of the five-transistor amplifier
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The kit's nmos at L = 8 um has an Early voltage of only 5 to 6 V in weak inversion at 85 C
(7 to 7.5 V at 16 um), so the amplifier's gain was 37 to 54 with a 4 um mirror and is 45 to 65
with the 16 um devices now built. Its output must sit where the sink draws the pedestal plus the photocurrent
(0.51 V at ff_hot with no light, 0.89 V at ss_cold with 200 uA), while its balance point is the
mirror's diode voltage below vdd. The loop therefore leaves a systematic residual: von - vop is
6.6 mV at ff_hot with no light and -5.3 mV at ss_cold with 200 uA on the first design, and it
moves with the supply by about 1/50 of the supply's change. The startup and light-step rows
hold the split within 10 mV, which this residual uses up to two thirds of. The tail sat in
triode at four corners when fed from a 2u/1u vbota diode; the diode is now 16u/1u at the tail's
own density, and the inputs and mirror are wider at the same lengths.

tia_outbuf
----------

tia_outbuf drives the two 100 fF loads. vop and von are AC coupled to the gates of an NMOS pair,
which are biased from vbcm through 104 kohm; vbcm is tied to vdd in tia_top. The pair has rppd
loads and a tail that copies vbtail. Because the coupling passes only the signal, the DC loop
settles the core and the pair's own offset stays at the outputs. Two NMOS followers on the
biased gates drive monp and monn, the single-ended monitors that the production trim reads. The
trim reads them rather than outp and outn, where the pair's common-mode rejection hides the
core's imbalance. The block is not drawn, so its wire loads are estimates.

Devices
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Instance
     - Size
     - Reason
   * - xcp, xcn
     - cap_cmim 36.5u x 36.5u
     - Input coupling. The bottom plate faces vop and von, so its substrate capacitance stays
       off the high-impedance gates.
   * - xrbp1 to xrbp4, xrbn1 to xrbn4
     - rppd 0.5u x 52u, four in series
     - 104 kohm gate bias from vbcm. Each leg is drawn as four strips, which also keeps its
       distributed capacitance visible in simulation.
   * - xm1, xm2
     - NMOS 7u/0.13u, 2 fingers
     - Input pair. With the loads it sets the buffer's gain.
   * - xrlp, xrln
     - rppd 6u x 11u
     - Loads, 66 um^2 each for matching, 10 % longer than first drawn to give back the gain
       that RD takes.
   * - xmt
     - NMOS 96u/1u, 48 fingers
     - Tail. Its 2u fingers are those of the vbtail reference diode.
   * - xmfp, xmfn
     - NMOS 1u/0.15u
     - Monitor followers. They read the biased gates because a sink has no room under vop at
       0.55 V.
   * - xmsp, xmsn
     - NMOS 4u/1u, 2 fingers, gate on vbmon
     - Monitor sinks, twice the vbmon diode.
   * - cwvop to cwmn
     - 2 to 5 fF
     - Wire load estimates.

Hazards
~~~~~~~

The tail has the least headroom at ss_hot: 0.07 V (tail_margin_v of the ac bench in the signoff
run of e42d6bc), and 0.069 V in the op bench of the signoff run of commit 38aca4d (schematic).

The buffer loads vop and von with about 26 fF, more once the coupling capacitor's bottom plate
is drawn (see "Budgets of the plan not met").

Failures and fixes
~~~~~~~~~~~~~~~~~~

Output pair common mode
^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, with the pair's gates near 0.9 V the tail had 0.135 V across it at ss_cold
against a Vdsat of 0.2 V. The gates are biased from vdd (port vbcm of tia_outbuf is tied to vdd
in tia_top, and tia_bias no longer drives it), and the monitor followers sit on the biased
gates, because on vop and von their sinks had no headroom.

Drawn core and high-pass
------------------------

``layout/tia_layout.py`` draws tia_core and tia_hpbuf from the kit's PCells. Each device pair is
one row of two-finger units in ABBA order with a dummy unit at each end (M1/M5 and M2/M6 in six
units each, M4/M8 in four, M3/M7 in two). Source and drain strips drop onto Metal2 tracks over
the active area and the gates onto two Metal2 tracks above it, 0.8 um apart because in and inb
run there. The left half's nets leave each row for a channel of Metal3 risers on the left, the
right half's for the mirror channel. rf1 and rf2 are eight 10 um rsil segments each in ABBA
order between two dummy segments on vss. The cross-coupling capacitors and their rhigh resistors
stand in mirrored columns, and the dummy load on v5 and v6 stands on the right as the mirror
image of tia_hpbuf, which abuts the core's left edge in the lane. The capacitors across the
feedback resistors kept their left edges as they went from 6.5 to 4.25 and then 5 um, so the
right one sits 1.5 um off the mirror of the left. RD is one row of ten 30 um rsil segments
below them, five on each side of the centre line between two dummies, with leads of equal length
to the von and vop risers. Both PMOS rows stand in one n-well, whose full-width tap under the
input row is the vnw pin, apart from the sources' vdd rail. The core's bounding box is 18,770
um^2 and tia_hpbuf's 4,680 um^2, mostly capacitors. Both cells are extracted for capacitance
only.

What extraction moved
~~~~~~~~~~~~~~~~~~~~~

The final design on its schematic (no wire loads in the drawn cells) against the same design
with tia_core and tia_hpbuf extracted. The extracted figures are those of the signoff run of
commit e8c031a; the schematic ones come from ``signoff sim signoff/tia.toml ac --schematic``
and ``noise --schematic`` on the same commit. Both carry M10's well on inb, which tia_top adds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - gain, schematic / extracted (dBOhm)
     - 68.60 / 68.56
     - 70.48 / 70.44
     - 67.18 / 67.14
     - 68.31 / 68.27
     - 65.77 / 65.72
   * - bandwidth (GHz)
     - 1.615 / 1.555
     - 1.246 / 1.190
     - 1.336 / 1.249
     - 1.904 / 1.860
     - 2.279 / 2.230
   * - peaking (dB)
     - 0.29 / 0.78
     - 0.24 / 0.73
     - 0.48 / 0.98
     - 0.19 / 0.56
     - 0.24 / 0.66
   * - noise (nA)
     - 270 / 279
     - 274 / 286
     - 264 / 275
     - 291 / 296
     - 272 / 276
   * - monitor ratio at code 8 (dB)
     - +0.14 / +0.03
     - -0.11 / -0.21
     - +0.52 / +0.40
     - -0.19 / -0.28
     - +0.08 / -0.03

The gain moves by less than 0.1 dB, because the feedback resistors and RD are drawn as
simulated and the wiring's resistance is not extracted. The wiring capacitance, 26 fF on von
and vop and 20 fF on in and inb among the largest, costs 2 to 7 % of bandwidth, most at
ss_cold, and raises the peaking by 0.4 to 0.5 dB at every corner. The margin rows keep 0.22 dB
of peaking (ss_cold) and 3.5 % of bandwidth (ss_hot) to spare, and 20 % more wiring still
passes the specification's rows (wiring bench). Noise rises by 1.5 to 4.4 %. The trim's centre
moves by -0.09 to -0.12 dB at every corner.

Failures and fixes
~~~~~~~~~~~~~~~~~~

First DRC runs
^^^^^^^^^^^^^^

The first runs of the kit's deck found coordinates off the 5 nm grid (track positions divided
from the finger width), pSD notches between the PMOS units, nBuLay spacing between the small
ntaps of the vdd rail, and TopMetal1 leads of the cross-coupling capacitors that stopped 0.4 um
short of the plate, a sign slip. Every coordinate is now snapped to the grid, each PMOS row has
one pSD box and each rail one long tap, and the leads start inside the plate. Later runs found
Metal2 leads of the feedback resistors 0.15 um apart, which were spread to 0.9 um pitch, and
latch-up spacing around the antenna diodes, which got a substrate tap each.

Labels at the origin
^^^^^^^^^^^^^^^^^^^^

The first LVS run found no port on any net. The labels were inserted as ``pya.Text`` with a
micrometre transformation, which KLayout reads in database units, so every label sat within a
nanometre of the origin. They are ``DText`` now.

A dummy-load feed shorted v6 to g8
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

LVS found v6 joined to g8 through the Metal4 landing pad of rb4's via stack, which the v6 feed
to the dummy load crossed. The feeds were moved, and later taken round the cross-coupling
capacitors, since under the capacitors' plates they coupled 2.7 and 2.8 fF to g7 and g8.

Contacts of the segmented feedback resistor
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Eight 12 um segments measured 1436 ohm at tt against 1310 ohm for one 96 um resistor (a private
operating-point deck), because each segment's two contacts add 9 ohm in the rsil model. The
extracted core then had 0.9 dB more gain and more peaking than the schematic. The schematic now
holds the eight segments as drawn. The Metal2 jumps and leads of the chains add resistance that
the capacitance-only extraction leaves out (see "Magic's resistance extraction"). With two cuts
in every via it was about 75 ohm in rf1 and 65 ohm in rf2 by hand, and adding those to the
extracted chains at ss_cold moved the bandwidth from 1.022 to 1.007 GHz and the peaking from
1.18 to 1.16 dB. The vias at the resistor heads now have three cuts, which leaves about 60 and
50 ohm.

Extraction raised the peaking
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With 12 um segments and 6.5 um capacitors across the feedback resistors, extraction took the
peaking from 0.81 to 1.61 dB at tt, 0.91 to 1.79 dB at ss_hot, 2.17 to 3.13 dB at ss_cold and
0.82 to 1.57 dB at ff_cold. The extracted devices alone (wiring capacitors removed) peak less
than the schematic's (1.68 against 2.17 dB at ss_cold), and the wiring adds the rest, about
0.35 dB each from v1/v5, v2/v6, the four cascode gates and the follower gates. At ss_cold,
10 fF more on v1, v2, g7, g8, g9, g10 or von adds 0.10 to 0.15 dB; on v5, v6, g3 or g4 it does
nothing, and on in or vop it takes 0.08 to 0.09 dB off. Attempts, on the extracted core
(private decks from the ac bench's run folders):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peaking at ss_cold
     - Cost elsewhere
   * - 7.5 and 8.5 um across the feedback resistors
     - 2.83 and 2.46 dB
     - 1.006 and 0.932 GHz at ss_hot
   * - feedback resistor 12 % lower, 7.5 um capacitors
     - 3.13 dB
     - gain 64.7 dBOhm at ff_cold
   * - 10 and 13 um across rf2 only
     - 2.66 and 1.87 dB
     - 0.985 and 0.911 GHz at ss_hot
   * - 150 to 600 fF from vop to vss, 3.5 to 6.5 um across the feedback resistors
     - 1.1 to 2.3 dB
     - bandwidth at ss_cold falls toward 1.0 GHz as either grows

A capacitor on vop alone damps the peak at the least cost in bandwidth, since it puts a pole in
the inverting half's output, where the peak of the loop through the cross-coupling appears. The
core now has 0.6 pF on vop, 4.25 um capacitors across the feedback resistors and segments of
10 um (1.2 kohm at tt). The peaking row is met at every corner on the extracted core; ss_cold
keeps 0.3 dB of peaking and 2 % of bandwidth. The pole at vop later proved to part the halves
above 100 MHz and was replaced (see "The pole at vop made the halves unequal" under tia_core).

Antenna ratio of the cascode gates
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The kit's antenna deck (``run_drc.py --antenna_only``, which signoff does not run) failed Ant.b
on every cascode gate finger: the Metal5 plate of a 26 um capacitor on 1.3 um^2 of gate gives a
ratio of 574 on g3 and g7, and 230 on g4 and g8. The kit's dantenna on each gate cleared it, but
the start-up transient then stopped at 2 ns with its timestep too small at the diode's internal
node, at every corner with the servo offset. Each gate now has the drain of an off NMOS (1u/0.5u,
gate and source on a substrate tap beside it), whose junction the deck counts as the diode and
whose model carries the start-up.

Capacitor plates side by side
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The capacitors of each column were drawn 1.5 um apart, so their Metal5 bottom plates, each
wider than 10 um, faced each other 0.3 um apart over 26 um (the cross-coupling capacitors) and
36 um (the dummy load and the high-pass capacitors), where the kit asks 0.6 um (M5.f): three
places in tia_core, one in tia_hpbuf. The kit's deck draws the rule as a separation between the
metal and its wide part, which reports a wide line beside a narrow one but not two wide lines,
so neither it nor signoff's DRC flagged them. The capacitors of a column are now 1.8 um apart
(``MIM_GAP``), and ``make wide-space`` (``layout/wide_space.py``) checks the space beside wide
metal on Metal1 to Metal5 between any two edges, with the values of the kit's rule table.

Magic's resistance extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``parasitics = "rc"`` on tia_core ends with Magic exiting on signal 11, so both cells are
extracted for capacitance only, and the wiring resistance of the feedback resistors is the hand
estimate of "Contacts of the segmented feedback resistor".

Model
-----

``tia/model.py`` holds the lane's small-signal model, its DC loop, its noise and its harmonics;
``tia/fit.py`` and ``tia/fit_harmonics.py`` fit it from block simulations, and the model bench
(``benches/model.py``) runs those at the corner that signoff gives it. Every block deck includes
the same header and netlist as the other benches, so tia_core and tia_hpbuf are their
extraction, and no number that a simulation gives is written in the model.

The lane's operating point is taken first, at code 8 and zero photocurrent. Each block is then
simulated alone with its ports held by voltage sources at that point and driven one at a time
from 1 kHz to 10 GHz, which gives its port admittances. Each model element is read from one
entry: a conductance at 100 MHz, above the high-pass corners and below the poles, and a
capacitance at 1 GHz, near the bandwidth. The high-pass corners come from the entries at
10 kHz. The core's deck holds vbn, vbp and the n-well vnw at the lane's operating point, as it
holds the supply, so the model carries neither signal nor noise on them. The loading blocks
(bias, DC loop, output buffer) add their entries read the same way, except the follower's bias
lines vbsn and vbsp, whose servo and diode matter only below the
high-pass corner and are read at 10 kHz. The ten nets in, v1, v2, von, inb, v5, v6, vop, vbsn
and vbsp are solved at each frequency. The bandwidth is the first frequency above 10 MHz at
which the transimpedance is 3 dB below its 10 MHz value, as in the ac bench, and the bench
also prints the deepest dip below the last maximum before it, for the model and for the lane.

Under mismatch the kit draws each device's variation in netlist order, so a block alone in its
deck would get another sample than in the lane. For the mismatch record each block deck first
places the blocks that precede it in tia_top, with every pin on ground, so that they take their
draws and carry no current. At tt, seed 7 and code 8 the model's monitor ratio is then 1.0205 against 1.0208 in the codes
bench (1.0219 without them).

Elements
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Element
     - Read from
     - Meaning
   * - feedback
     - core, in per von
     - RF with CF across it
   * - c_in
     - core, in per in
     - input node to ground, without CF and the gate-drain capacitances
   * - c_gdn, c_gdp
     - core, in per v1 and v2
     - gate-drain capacitances of M1 and M2
   * - input_n, input_p
     - core, v1 and v2 per in
     - gm1 and gm2 with their transcapacitance
   * - source_n, source_p
     - core, v1 per v1
     - the cascode's source node: gm3 + gds1 + gds3, the plates and wiring on v1
   * - return_n, return_p
     - core, v1 per von
     - gds3 from the output back to v1
   * - cascode_n, cascode_p
     - core, von per v1
     - gm3 as seen from its source
   * - output
     - core, von per von
     - the output node without RF and RD
   * - damping
     - core, von per vop
     - RD with the capacitance between the outputs, stamped from von to vop and taken out of
       each half's output
   * - cross_n, cross_source_n
     - core, von and v1 per v5
     - M3 driven at its gate from v5 through CB1, into von and out of v1, with the CB-RB corner
   * - gate_return_n
     - core, v5 per von
     - von onto v5 through M3's gate-drain capacitance and CB1
   * - couplings
     - core, the other entries
     - wiring capacitance between nets that no element above joins
   * - follower
     - tia_hpbuf
     - gm9 and gm10 from their gates, which follow v1 and v2 above the CC-RBB corner and vbsn
       and vbsp below it, and the follower's output conductance at inb
   * - buffer
     - tia_outbuf, outp - outn per vop and von
     - the pair's gain with its input high-pass and two real poles fitted from 10 MHz to 5 GHz,
       and the monitors' gain
   * - loop
     - tia_dcr, in per vop - von
     - the sink's current per volt: DC gain with the OTA's output pole against the loop
       capacitor, the output low-pass and the OTA's mirror, fitted up to 3.2 MHz at each
       photocurrent and stamped into the nodal matrix only to close the loop

The right half has the same elements on inb, v5, v6 and vop, and RD is shared by both.
``model.technique`` reads the relations of the technique from the solved model: RF, RD,
G = gm1 + gm2, CT, the poles at v1 and v2,
the source gain abs(v1/in) (gm1·Zeq), the follower's gain abs(inb/v1) (alpha) and the
cross-coupling's drive against the cascode's own. At tt the model gives a source gain of 1.95
and a follower gain of 0.43, so the inverting gain is -0.83 (-0.826 in the ac bench), and 448 fF
at the input, of which 198 fF are the devices, CF and wiring (model bench in the signoff run of
commit 4210583).

Noise and harmonics
~~~~~~~~~~~~~~~~~~~

Each block's ports are terminated by 1 ohm without noise and the noise voltage at each port, and
across von and v1, von and v2 and von and vop, is simulated at three points a decade from 1 MHz to
1 GHz. The noise of the feedback resistor is the current at ``in``; the cascode's, half the excess
of the noise across von and v1 over the two single ones; the input device's, what is left at v1.
RD's noise is half the excess of the noise across von and vop over the two single ones. Below
about 5 MHz that excess is slightly negative (0.3 % of the noise across the two at 1 MHz and tt),
and RD's noise is taken as zero there. The follower's, the bleeds' and the sink's noise are their port currents, and the
pair's own output noise is added at the output. Each density is interpolated in log-log between
its points and held at the end values outside them. The input-referred density is the output
density over the transimpedance at 10 MHz, as in the noise row.

The harmonics come from one DC sweep of the photocurrent over 50 uA ± 400 uA on the whole lane,
with every coupling capacitor (CC, CB, the dummy load's and the buffer's input capacitors) held at
its operating-point voltage by a source across it and the slow bias nodes (vbn, vbp, vnw, vbsn,
vbsp, the sink's gate, the bleed filters) held at theirs, as they stay at 50 MHz. The transfer
from photocurrent to vop - von and from vop - von to outp - outn are each kept as the swept
points, 1 uA apart in photocurrent, and interpolated linearly between them. The front spans 1.25
times the amplitude at which the swept transfer reaches 5 % THD and the buffer 1.05 times the
front's swing there, and the model refuses an amplitude beyond that span.

Agreement
~~~~~~~~~

The model's bandwidth is within 3.0 to 3.3 % of the ac run of the whole lane at every corner,
always above it, and its noise within 2 % of the noise bench at every corner (278.8 against
279.3 nA at tt, 278.7 against 274.8 nA at ss_cold). These figures are from ``make records`` on
commit e8c031a (``doc/records.rst``) against the signoff run of the same commit. The model's
peaking is 0.10 to 0.14 dB above the lane's at every corner. The model's
THD was set against a transient of the whole lane at code 8 (private deck) only on commit
1ec5d65, where it was high (0.75 against 0.68 % at tt and 3.41 against 3.17 % at ss_cold for
100 uA peak-to-peak) because the ss_cold harmonics show a phase that a static transfer cannot
have; that comparison was not repeated since.

The model and the pm bench define the DC loop's gain in the same way, as L = Zfwd/Zcl - 1 at
von. In the model Zcl is solved with the fitted loop stamped into the nodal matrix, as a current
out of ``in`` per volt of vop - von, and Zfwd without it. The pm bench takes Zfwd from a second
ac run in which a bench capacitor of 1 F holds the sink's gate, so the loop is open at AC and its
DC point stays. The phase margin is read where abs(L) last falls through one between 100 Hz and
10 MHz. The sink draws its current from the node that the photocurrent enters, so on the
model's network L is exactly the return ratio at the sink. The model also prints the forward
path's flatness from 100 Hz to 10 MHz, as the pm bench does.

On commit 0a40edb, at tt, ss_cold and ff_hot and at 0, 100 and 200 uA, the model's margin lies
1.1 to 2.7 deg below the pm bench's and its crossover 0.03 to 1.0 % above (model bench and pm
bench, both with tia_core and tia_hpbuf extracted and the other blocks from their schematics).
The forward path's flatness is 0.03, 0.10 and 0.06 dB from the model at tt, ss_cold and ff_hot,
against 0.03, 0.12 and 0.05 dB from the pm bench (the largest over the three photocurrents).

Before the layout was redrawn, the core with RD and the n-well bias was checked with every
block on its schematic (netlists of commit 6a62a3a, before the generator's threshold, the bleed
sense and the trim step took their final values and before vnw's filter). The model bench ran at
code 8 against the ac, pm and noise benches at the same corner, with the pm bench at 0 and
200 uA:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, model against bench
     - tt
     - ss_cold
     - ff_hot
   * - bandwidth (GHz), ac bench
     - 1.727, 1.667
     - 1.357, 1.310
     - 1.962, 1.900
   * - bandwidth error (%)
     - 3.6
     - 3.6
     - 3.3
   * - peaking (dB), ac bench
     - 0.29, 0.24
     - 0.50, 0.45
     - 0.23, 0.19
   * - phase margin at 200 uA (deg), pm bench
     - 80.0, 82.5
     - 79.5, 82.1
     - 83.2, 84.8
   * - forward path's flatness (dB), pm bench
     - 0.33, 0.38
     - 0.63, 0.69
     - 0.20, 0.24
   * - input-referred noise (nA), noise bench
     - 268.0, 284.8
     - 266.7, 264.9
     - 283.4, 289.3
   * - RD (ohm), model only
     - 4219
     - 3797
     - 4314
   * - dynamic range (dB), model only
     - 53.2
     - 46.2
     - 52.7

The fitted RD at tt equals a DC run of its ten segments alone (4218 ohm). The model's THD at
100 uA peak-to-peak is 2.86 % at ss_cold against 2.76 % from the trim bench at its code 7, so
the low dynamic range there is the circuit's. The noise falls 5.9 % short at tt because
tia_bias puts noise on vnw, which reaches the core's PMOS devices through their bulk, and the
model holds vnw. With vnw tied to vdd through 1 F the noise deck gives 269.4, 264.4 and
289.2 nA at tt, ss_cold and ff_hot. The path matters only at tt, where vnw sits 0.17 V below
vdd. At ss_cold the sink that pulls it is near its clamp (0.39 V below vdd), and at ff_hot it
is nearly off (34 mV).

Failures and fixes
~~~~~~~~~~~~~~~~~~

RD read as wiring coupling
^^^^^^^^^^^^^^^^^^^^^^^^^^

When RD was added to the core, the model bench on the schematics gave 1.855 GHz against
1.667 GHz at tt (11.3 %) and 0.95 dB of peaking against 0.24 dB. The fit kept only the
capacitance of the von-vop entry, as a wiring coupling, while the diagonal entries kept RD's
conductance in each half's output. RD thus loaded each output to ground, which gave the
differential mode half its damping and the common mode damping that RD does not give. RD is now
an element of its own, read from the von-vop entry, stamped between the outputs and taken out of
each half's output, and the couplings leave that pair out.

A loop gain that counted the forward path
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The pm deck first inverted the closed-loop response at von against its value at 10 MHz, which
counts any variation of the forward path below 1 MHz as loop gain. While the bleeds were sensed
at ``in`` and ``inb`` through their 1 Mohm, 1 pF filters, they followed the input below about
160 kHz and cancelled most of the input devices' transconductance there (design review, finding
19). The model then held a bleed element on each half, read from tia_bias as v1 per ``in``
below the filter corner, and matched the deck's figure only when computed the same way, not as
the return ratio at the sink. The sense devices now take their gates from the replica's trip
point vt, so tia_bias has no port at ``in`` or ``inb``, the bleed element was removed, and the
deck and the model both take the forward path with the loop held open.

The harmonics across the inverting half's clipping
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The harmonics were first fitted with a polynomial of degree 7 for each stage. With bleeds from
vt, the model bench on commit 3f23483 failed at ss_cold, where the polynomials gave 1.21 % THD
at 100 uA peak-to-peak against 1.81 % from the swept transfer. In that sweep the front's slope
is 1.5 kohm at the operating point and 2.0 to 2.1 kohm 100 uA off it, and near 175 uA off it in
either direction the inverting half clips (8.3 and 6.2 kohm at the two corners). The lane's THD
rises to 3.1 % at 180 uA peak-to-peak, falls to 1.1 % at 320 uA as the buffer limits, and
reaches 5 % only at 431 uA, so the span runs past both corners. Higher degrees on the same
sweep did not help (3.6 % at degree 19). At tt the polynomials had agreed with the sweep (0.59
against 0.58 % at 100 uA). The stages are now the swept points themselves, and the model bench
on commit 0a40edb gives a dynamic range of 54.9, 54.1 and 54.0 dB at tt, ss_cold and ff_hot.

Peaking the transistors do not have
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first fit gave 2.7 dB of peaking at tt, where the lane has none, with the bandwidth within
3 %. Replacing one block's model by its measured port admittances in turn showed the follower as
the cause: its transconductance had been fitted as gm alone behind the high-pass, and the
capacitance that v1 and v2 couple onto inb through M9's and M10's gate-source capacitance
damps the loop through the cross-coupling. The follower's transfer is now an admittance with
its capacitance, read at 1 GHz with the high-pass divided out. The one-way entries from each
output onto the opposite source (about 5 to 10 fF through the cascode's gate-drain and CB) were
added at the same time, and the wiring couplings, which had been added to the nets'
capacitance to ground a second time, are now off-diagonal only.

The inverting half at low frequency
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Below 1 MHz the model's vop was about 30 % below the lane's (149 against 202 at 100 kHz, per
ampere at tt), which set the DC loop's phase margin too high. The follower's block deck held
vbsn and vbsp with ideal sources, but in the lane RBB ends on the servo's output, which has
about 1 pF and 8 uS, so below the corner the gate follows v1 through CC against that
capacitance. Holding vbsn and vbsp with sources in the lane gave the model's response, which
confirmed it. vbsn and vbsp are now nets of the model, the follower's gates follow them below the
corner, and tia_bias gives their load.

Loads read at 1 GHz
^^^^^^^^^^^^^^^^^^^

The loading blocks' conductances were first read at 1 GHz, where the bias block's entries are
ten times their value at 10 MHz (v1 per v1: 44.8 against 3.6 uS at ss_cold). That damped the
model near the bandwidth but moved the monitor ratio at ss_cold to 1.0412 against 1.0144 on
the lane, two to three trim steps. Reading them at 100 MHz, as the core's, gives 1.0129, and the
bandwidth error at tt rises from 2.6 to 2.8 %.

Noise below 10 MHz
^^^^^^^^^^^^^^^^^^

The noise densities were first fitted as white plus 1/f through 10 and 200 MHz. At 1 MHz that
gave 0.2 to 0.5 times the simulated port densities and 72 against 126 nV/sqrt(Hz) at the output,
although the integrated figure agreed within 2 %, since 1 to 10 MHz carries 7 % of it. The
densities are now simulated at ten frequencies and interpolated, and the buffer's input
high-pass, which the model lacked below 10 MHz, was added.

Parked blocks without an operating point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The blocks placed ahead of the block under test in the mismatch record first had every pin held
at the lane's operating point. Under mismatch the output buffer's deck at code 0 then had no
operating point (source stepping failed at tt, seed 1); which parked block stopped it was not
traced. The parked blocks now have every pin on ground; the ratio at seed 7 is the same to five digits.

The loop capacitor a tenth of its size
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The planted fault for the model was first to be the loop capacitor at a tenth (100 um by 10 um
plates). The pm deck at tt and 200 uA then gives 50.4 deg at 642 kHz, so the row still holds.
The model with its loop fitted by two poles gave 62 deg at tt, because it left out the OTA's
mirror pole near 7 MHz; with three poles and the bias lines it gives 50.5 deg at 639 kHz. As
a tenth does not fail the limit on the transistors or on the model, the planted fault draws the
plates 10 um by 10 um, a hundredth, for which the model gives 1.7 deg at 2.3 MHz at tt and
200 uA (``tests/faults/loop_capacitor_hundredth.patch``). The figures of this entry come from
the model's functions run on a copy of the tt netlist with the capacitor changed.

With the bias from the replica's trip point the same fault leaves the loop with -3.8 to 2.0 deg
at 1.3 to 1.7 MHz at tt (pm bench), and the model's fit then finds complex loop poles and
refuses, so the model bench stops instead of printing a margin. A stopped bench is an error,
not a failed row, so the fault is now held by the pm bench's row dcr_phase_margin.

Benches
-------

Every deck includes ``spice/tia_top.spice`` and the shared fixture: a supply with 0.5 ohm of
source resistance, the 20 uA reference current from a Norton source with 10 Mohm, the trim code
through 1 kohm per pin, 250 fF at ``in`` and 100 fF on each output. Every deck stops on a failed
operating point (``optran 1 1 1 0 10u 0``) instead of falling back to a transient one. The
operating point starts from one guess for the bias loops and, in the decks that include
``benches/quiet.inc``, one for the core and the DC loop taken at zero photocurrent; decks with
photocurrent use it too, since the loop moves only the sink's gate. The guesses are parameters
(guess_vt and so on) written in terms of the supply. ``rshunt=1e9`` is set in every simulation.
The codes bench steps the code in Gray order and guesses each code's operating point from the
solved neighbour, and every transient starts from an operating point at its signal mean.

The supply bench takes the code-8 monitor ratio at 1.14 and 1.26 V and divides its move by the
local trim step, the mean of the steps from code 7 to 8 and 8 to 9 at the corner's supply. The
servo bench takes each follower-bias servo's loop gain as L = Zfwd/Zcl - 1 at its amplifier's
output, with the replica output it holds on vt clamped by a 1 F bench capacitor for Zfwd, as
the pm bench does for the DC loop. The noise bench also writes
the output noise density, from which the plots take the input-referred density.

The lightstep bench steps the photocurrent from 0 to 200 uA, back to 0, to 200 uA again, back
to 0, then to 100 uA and back to 0, with 1 ns edges and 60 us at each level. For each step it
takes the time after the edge from which ``in`` stays within 10 mV of the operating point at the
new photocurrent, and the time from which von - vop stays within 10 mV of zero. The final value
of ``in`` is an operating point, not the end of the waveform, so that a slow creep is not read
as settled. A node that has not settled when the next edge comes prints no worst figure, and
its row then has no value. The startup bench takes the same time for ``in`` from the supply's
90 % point, against the operating point at the same photocurrent and the final supply.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Operating point on the wrong branch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first macro, the loops (DC loop, follower servo, bias replica) gave ngspice several DC
solutions, and gmin stepping often found a wrong one at ss_cold. Guesses on the bias
loops' nodes helped everywhere; guesses on ``in``, von and the sink's gate helped at zero
photocurrent but made the solver fail once photocurrent flowed, because those nodes move with
it. The fixture therefore set only the bias guesses; the decks at zero photocurrent added the
core's from ``benches/quiet.inc``, and the decks with photocurrent (func, and the trim bench's
tone and THD decks) set them scaled to the DC photocurrent, with the sink's gate 3 mV higher per
uA. Before that, the func deck took its operating point from ngspice's transient fallback at
ss_hot and ss_cold, and one or two seeds of the mismatch run were voided. ``rshunt=1e12`` in the
simulator options gave the floating nodes of the 1 Mohm filters a DC path, so that source
stepping completed where gmin stepping failed. A long transient operating point with a supply
ramp (300 us) was tried as the operating point of every deck and left the monitors dead at
ss_cold. The core repair replaced the scaled guesses, the retry without them and
``rshunt=1e12`` (see "Operating points at ss_cold"), and every deck now stops on a failed
operating point.

Operating points at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^

With ``rshunt=1e12`` the operating point at ss_cold failed at most codes and ngspice fell back
to a transient one, which printed states with ``in`` 30 mV above the trip point and one cascode
starved; a second review found further states with M1 off and ``in`` at 0.34 to 0.40 V. Every
deck now stops on a failed operating point (``optran 1 1 1 0 10u 0``), uses one plain guess
taken at zero photocurrent, and runs with ``rshunt=1e9``, which converged at every code and
corner; the codes bench steps the code pins in Gray order with the macro powered. Still open:
under mismatch at ss_cold, 8 of 20 seeds have one code with no operating point (3 with the 8u
sink guard of "Sink guard leakage at ss_hot"), where the solver runs toward ``in`` 95 mV below
the trip point.

Operating points on the extracted netlist
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

On the extracted core the codes bench at ss_cold had no operating point at code 6, and the pm
bench none at 200 uA, where the schematic converged. Each ``op`` starts afresh from the guesses,
and the follower's bias guesses (vbsn 0.95 V, vbsp 0.2 V) were far from ss_cold's 1.01 and
0.05 V. With the schematic's solution as a full guess the extracted deck converged at once, and
with only vbsn and vbsp set it did too. The guesses are now 1.0 and 0.1 V. Under mismatch at
ss_cold, 3 of 20 seeds still have a code with no operating point.

Start-up transient at ss_cold with the servo offset
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

On the extracted core the start-up bench at ss_cold, 200 uA and +24 mV of servo offset stopped
at 1.6 us with its timestep too small at vdd, just after the 1 us supply ramp. With a 2.5 ns
step limit the same deck ran (three times slower) and settled in 53.8 us, and with a 2 us ramp
it ran at the old speed and settled in 53.8 us too, so the failure was numerical. The bench now
ramps the supply over 2 us.

Light steps at ss_cold
^^^^^^^^^^^^^^^^^^^^^^

With the simulator's second-order gear, the lightstep bench stopped at ss_cold with its
timestep too small at vdd, 1.1 to 1.3 us after the second 0 to 200 uA edge, while ``in`` swung
towards the rail. On a trial bias block whose bleeds follow the replica, the waveform after that
edge repeats the one after the first edge, which had passed. Step limits of 50 and 20 ns made
the run stop at the first edge instead, so the failure was numerical. The deck runs with
``maxord=1`` (backward Euler). Its settling times moved by less than 0.4 % between step limits
of 100, 50 and 20 ns at ss_cold, and by less than 1.5 % against the second order at tt and
ff_hot. A run at ss_cold takes about twice as long as one at tt.

Final value of the input after start-up
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Without the core's guesses, an operating point in the startup deck failed at ss_cold and zero
photocurrent on the trial bias block, so the deck now includes ``benches/quiet.inc``. ngspice
uses a node's ``.nodeset`` as its initial value in a transient with ``uic``, so ``.ic`` holds
those nodes at zero for the ramp, and the operating point runs after the transient. An analysis
before it changed the ramp's first point by about 1e-10 V, and at ss_cold the start-up transient
is sensitive enough that this decided between settling and stopping on 'timestep too small'.
With the operating point after it, the ramp is the same, point for point, as that of the deck
without it.

Ports that differ from the plan
-------------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Reason
   * - tia_bias
     - no ``vbcm`` output
     - the output pair's gates are biased from vdd (see "Output pair common mode")
   * - tia_bias, tia_core
     - the bleed outputs ``i1n``, ``i1p``, ``i5n``, ``i5p`` are wired to the core's nodes
       ``v1``, ``v2``, ``v5``, ``v6``, which tia_core brings out as ports
     - the bleeds are currents into and out of those nodes
   * - tia_dcr
     - ports ``vop von in vbota vbped vdd vss``; the pedestal's reference leg is in tia_bias
     - the reference leg is fed from the reference current, like the other bias lines
   * - tia_bias, tia_core
     - ``vnw``, the n-well of the core's PMOS devices, from tia_bias
     - the forward body bias raises the stack current at the slow corners (see "No
       gain-bandwidth to damp with at ss_cold")

Budgets of the plan not met
---------------------------

These miss the plan's budgets, not the specification's rows, and were left as they are.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - Simulated
   * - noise at ``in`` from the sink and pedestal, 1 MHz to 1 GHz
     - 60 nA
     - 118 to 148 nA on a stand-in core; the total noise row is met at every corner
   * - pedestal reach above the lowest sink current at ff_hot
     - 40 uA
     - about 31 uA on a stand-in core
   * - load of the output buffer on vop and von
     - 25 fF
     - about 26 fF, more once the coupling capacitor's bottom plate is drawn
   * - output tail headroom at ss_hot
     - (0.15 V planned for every stack at ss_cold)
     - 0.07 V at ss_hot (tail_margin_v of the ac bench in the signoff run of e42d6bc)
   * - power at tt
     - 3 mW
     - 4.1 mW: the follower at the stack current and the quarter-size sense devices
   * - margin for extraction: 1 dB of gain, 0.3 dB of peaking, 15 % of bandwidth
     - every corner
     - extracted: gain 1.1 dB at ff_cold, peaking 0.3 dB and bandwidth 2 % at ss_cold
