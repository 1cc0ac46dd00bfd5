Design notes
============

Each entry is a failure met while the circuit was designed, with its cause and the fix.
Figures come from simulations at the corner named, of the design as it stood at that step,
with the benches of ``signoff/tia.toml`` or with private design decks that are not part of
the project; they are not figures of the final design unless a named run is given. Entries
under "Drawn core and high-pass" simulate tia_core and tia_hpbuf as extracted from the layout,
the others the schematic. The final design's figures are in the README and in
``doc/design_review.rst``. The entries of the layout come first, then those of the core
repair; the entries under "First macro" describe commits 4447140 to e3465ad, and several of
their fixes were later undone, as noted.

Drawn core and high-pass
------------------------

``layout/tia_layout.py`` draws tia_core and tia_hpbuf from the kit's PCells. Each device pair
is one row of two-finger units in ABBA order with a dummy unit at each end (M1/M5 and M2/M6 in
six units each, M4/M8 in four, M3/M7 in two). Source and drain strips drop onto Metal2 tracks
over the active area and the gates onto two Metal2 tracks above it, 0.8 um apart because in and
inb run there. The left half's nets leave each row for a channel of Metal3 risers on the left,
the right half's for the mirror channel. rf1 and rf2 are eight 10 um rsil segments each in ABBA
order between two dummy segments on vss. The cross-coupling capacitors and their rhigh
resistors stand in mirrored columns, and the dummy load on v5 and v6 stands on the right as the
mirror image of tia_hpbuf, which abuts the core's left edge in the lane. The capacitors across
the feedback resistors kept their left edges when they shrank from 6.5 to 4.25 um, so the
right one sits 2.25 um off the mirror of the left. The core's bounding box is 17,300 um^2 and
tia_hpbuf's 4,680 um^2, mostly capacitors.

What extraction moved
~~~~~~~~~~~~~~~~~~~~~

The final design on its schematic (no wire loads in the drawn cells) against the same design
with tia_core and tia_hpbuf extracted. The extracted figures are those of the signoff run of
commit 38aca4d; the schematic ones come from ``signoff sim signoff/tia.toml ac --schematic``
and ``noise --schematic`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - gain, schematic / extracted (dBOhm)
     - 68.12 / 68.07
     - 69.93 / 69.88
     - 65.88 / 65.82
     - 67.63 / 67.60
     - 65.16 / 65.12
   * - bandwidth (GHz)
     - 1.718 / 1.653
     - 1.214 / 1.128
     - 1.169 / 1.021
     - 1.668 / 1.854
     - 2.418 / 2.412
   * - peaking (dB)
     - 0.01 / 0.01
     - 0.00 / 0.26
     - 0.01 / 1.22
     - 0.02 / 0.02
     - 0.03 / 0.03
   * - noise (nA)
     - 215 / 225
     - 233 / 267
     - 271 / 296
     - 241 / 246
     - 228 / 231
   * - monitor ratio at code 8 (dB)
     - -0.04 / -0.12
     - -0.07 / -0.16
     - +0.22 / +0.12
     - -0.23 / -0.29
     - -0.05 / -0.13

The gain moves by less than 0.1 dB, because the feedback resistors are drawn as simulated and
the wiring's resistance is not extracted. The 409 fF of wiring in the core lowers the poles at
v1, v2, the cascode gates and the follower gates, which costs 4 to 13 % of bandwidth at tt and
the slow corners and brings back peaking at ss_cold, where the loop through the
cross-coupling is least damped. At ff_hot the extracted response stays flat further (1.854
against 1.668 GHz) with its peaking still at 0.02 dB; the cause was not traced. Noise rises where the bandwidth and peaking grow, by 10 to 14 % at the slow
corners. The trim's centre moves by about -0.08 dB (1 %) at every corner, because the feeds of
the dummy load and the longer risers put about 40 fF on v5 and v6 against 23 and 28 fF on v1
and v2 in the core; tia_hpbuf adds 9 fF to each of v1 and v2, and the lane's route between
the two cells is not drawn.

First DRC runs
~~~~~~~~~~~~~~

The first runs of the kit's deck found coordinates off the 5 nm grid (track positions divided
from the finger width), pSD notches between the PMOS units, nBuLay spacing between the small
ntaps of the vdd rail, and TopMetal1 leads of the cross-coupling capacitors that stopped 0.4 um
short of the plate, a sign slip. Every coordinate is now snapped to the grid, each PMOS row has
one pSD box and each rail one long tap, and the leads start inside the plate. Later runs found
Metal2 leads of the feedback resistors 0.15 um apart, which were spread to 0.9 um pitch, and
latch-up spacing around the antenna diodes, which got a substrate tap each.

Labels at the origin
~~~~~~~~~~~~~~~~~~~~

The first LVS run found no port on any net: the labels were inserted as ``pya.Text`` with a
micrometre transformation, which KLayout reads in database units, so every label sat within a
nanometre of the origin. They are ``DText`` now.

A dummy-load feed shorted v6 to g8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS found v6 joined to g8 through the Metal4 landing pad of rb4's via stack, which the v6 feed
to the dummy load crossed. The feeds were moved, and later taken round the cross-coupling
capacitors (below), since under the capacitors' plates they coupled 2.7 and 2.8 fF to g7 and g8.

Contacts of the segmented feedback resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight 12 um segments measured 1436 ohm at tt against 1310 ohm for one 96 um resistor (a
private operating-point deck), because
each segment's two contacts add 9 ohm in the rsil model. The extracted core then had 0.9 dB more
gain and more peaking than the schematic. The schematic now holds the eight segments as drawn.
The Metal2 jumps and leads of the chains add resistance that the capacitance-only extraction
leaves out (Magic's resistance extraction of tia_core crashes, see below); with two cuts in
every via it was about 75 ohm in rf1 and 65 ohm in rf2 by hand, and adding those to the
extracted chains at ss_cold moved the bandwidth from 1.022 to 1.007 GHz and the peaking from
1.18 to 1.16 dB. The vias at the resistor heads now have three cuts, which leaves about 60 and
50 ohm.

Extraction raised the peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 12 um segments and 6.5 um capacitors across the feedback resistors, extraction took the
peaking from 0.81 to 1.61 dB at tt, 0.91 to 1.79 dB at ss_hot, 2.17 to 3.13 dB at ss_cold and
0.82 to 1.57 dB at ff_cold. The extracted devices alone (wiring capacitors removed) peak less
than the schematic's (1.68 against 2.17 dB at ss_cold), and the wiring adds the rest, about
0.35 dB each from v1/v5, v2/v6, the four cascode gates and the follower gates. At ss_cold, 10 fF
more on v1, v2, g7, g8, g9, g10 or von adds 0.10 to 0.15 dB; on v5, v6, g3 or g4 it does nothing,
and on in or vop it takes 0.08 to 0.09 dB off. Attempts, on the extracted core (private decks
from the ac bench's run folders):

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
keeps 0.3 dB of peaking and 2 % of bandwidth.

Operating points on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted core the codes bench at ss_cold had no operating point at code 6, and the pm
bench none at 200 uA, where the schematic converged. Each ``op`` starts afresh from the
guesses, and the follower's bias guesses (vbsn 0.95 V, vbsp 0.2 V) were far from ss_cold's
1.01 and 0.05 V; with the schematic's solution as a full guess the extracted deck converged at
once, and with only vbsn and vbsp set it did too. The guesses are now 1.0 and 0.1 V. Under
mismatch at ss_cold, 3 of 20 seeds still have a code with no operating point.

Start-up transient at ss_cold with the servo offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted core the start-up bench at ss_cold, 200 uA and +24 mV of servo offset stopped
at 1.6 us with its timestep too small at vdd, just after the 1 us supply ramp. With a 2.5 ns
step limit the same deck ran (three times slower) and settled in 53.8 us, and with a 2 us ramp
it ran at the old speed and settled in 53.8 us too, so the failure was numerical. The bench
now ramps the supply over 2 us.

Antenna ratio of the cascode gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's antenna deck (``run_drc.py --antenna_only``, which signoff does not run) failed Ant.b
on every cascode gate finger: the Metal5 plate of a 26 um capacitor on 1.3 um^2 of gate gives a
ratio of 574 on g3 and g7, and 230 on g4 and g8. The kit's dantenna on each gate cleared it,
but the start-up transient then stopped at 2 ns with its timestep too small at the diode's
internal node, at every corner with the servo offset. Each gate now has the drain of an off
NMOS (1u/0.5u, gate and source on a substrate tap beside it), whose junction the deck counts as
the diode and whose model carries the start-up.

Magic's resistance extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``parasitics = "rc"`` on tia_core ends with Magic exiting on signal 11, so both cells are
extracted for capacitance only, and the wiring resistance of the feedback resistors is the hand
estimate above.

Core repair
-----------

The follower did not carry the inversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first macro's follower carried 39 uA at tt with 1.2 mS of gm9 + gm10, against about 5 mS
of input conductance of the right half, so V(inb)/V(v1) was 0.077 and V(inb)/V(in) -0.18;
vop came from M7's gate through the cross-coupling, and rf2 at 1.46 times rf1 hid the loss.
The follower now carries about the stack current (18 Iu; M9 45u/0.3u, M10 75u/0.18u), and
V(inb)/V(v1) is 0.43 to 0.47 at every corner, with rf2 equal to rf1. At ss_cold the follower's
gate biases reach the rails (vbsp 0.05 V, vdd - vbsn 0.12 V) and its current falls to about
half of 18 Iu.

Input devices in triode at the fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

v1 came from a long NMOS diode, whose Vgs falls at the fast corners while M1's Vdsat rises:
v1 was 0.137 V against 0.294 V of Vdsat at ff_hot. v1 is now a source follower's Vgs (10u/0.3u
at half an Iu) below the replica's trip point, so it rises with the input devices' overdrive
(0.19 V at ss_cold to 0.32 V at ff_hot), and vdd - v2 likewise from a PMOS follower. The 2.2u
cascodes ran at 133 uA/um and needed 0.9 V of Vgs; they are 10u and 25u now, at about 30 %
of the input current.

The inverting gain stalls below one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the follower drove the right half, v5 moved against v1 and the cross-coupling halved the
impedance at v1: V(v1)/V(in) fell from 2.56 with a token follower to 1.5, and the inverting
gain stalled near -0.63 at tt with a monitor ratio of 0.85. The cascode current was lowered
with larger bleeds (about 70 % of the input current) so that gm3 is near a quarter of gm1.
The balance of the typical part at code 8 needed the left half's fixed bleed above the
right half's (2.96 and 2.64 times the sensed current); with equal fixed parts the ratio at code 8 was 0.92
at every corner, and balance fell at code 13.

Bleed capacitance on v1 raised the peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An 80u PMOS mirror and four NMOS switches on v1 raised the peaking at tt from 1.30 dB (with
ideal bleed sources) to 2.16 dB. Each bleed now reaches v1, v2, v5 or v6 through one small
cascode (16u PMOS on vbp, 6u NMOS on vbn), with the mirrors and switches behind it. Cascodes
gated at the rails gave the mirrors more headroom but let the bleed follow in without limit,
and ss_cold then had a second DC state with in 126 mV above the trip point and M4 off; that
variant was dropped.

The inverting path closes a loop through the cross-coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the inverting path working, the left half's loop also runs through the follower, the
right half and CB1 back into M3's gate, and the closed loop peaked by 4.7 dB at tt. A token
follower brought it back to 0.9 dB, so the extra path is the cause. 53 fF of cap_cmim across
each feedback resistor damps it: 0.5 to 1.0 dB at four corners. On the extracted core this
became 4.25 um capacitors with a 0.6 pF pole at vop (see "Extraction raised the peaking").

Peaking at ss_cold
~~~~~~~~~~~~~~~~~~

At ss_cold gm1 is 1.9 mS and the impedance at v1 about 1 kohm, so the pole at v1 and v2
(about 0.7 GHz) sits inside the loop; 50 fF more on those nodes raised the peaking from 2.5 to
4.0 dB. Attempts, each at ss_cold with the other corners checked:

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

The peaking row stayed listed at ss_cold, at 2.31 dB on the schematic. It is met on the
extracted core since the pole at vop (see "Extraction raised the peaking").

Sense devices too small for a 70 % bleed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1.5u and 3.75u sense devices the monitor ratio at code 8 had a sigma of 5 % over 20
seeds at tt and the range missed balance in 2 of them, because the bleed's error is
multiplied by bleed/(1 - bleed) in the cascode current. The sense devices are a quarter of
the input devices now, and the range covered every seed at tt (4.1 to 15.3 %).

Trim centre low at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot the cascodes are in strong inversion, the ratio moved only 1 % a step and sat at 0.94
at code 8, so 8 of 20 seeds missed balance there. A third of the NMOS sense device is now at
L = 0.13 um, whose current rises at the fast corners and falls at ss_cold against L = 0.18 um,
so the share bled into v1 and v5 follows. With the PMOS sense split the same way the two bleeds
of a half parted by 80 uA at ff_hot and pushed the outputs 60 to 70 mV below the inputs, so the
PMOS sense stays at L = 0.18 um.

Input devices at the edge of triode after the bleed changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bleeds re-centred, M2 and M6 sat 6 and 15 mV inside triode at ff_hot while M4 and M8
had 130 mV to spare, and M1 and M5 had 6 to 23 mV against 48 mV for the cascodes. The PMOS
follower that sets vdd - v2 is four times wider (200u) and the NMOS one that sets v1 1.8 times
(18u), which moved about 45 and 20 mV from the cascodes to the input devices.

Operating points at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``rshunt=1e12`` the operating point at ss_cold failed at most codes and ngspice fell back
to a transient one, which printed states with in 30 mV above the trip point and one cascode
starved; a second review found further states with M1 off and in at 0.34 to 0.40 V. Every deck
now stops on a failed operating point (``optran 1 1 1 0 10u 0``), uses one plain guess taken
at zero photocurrent, and runs with ``rshunt=1e9``, which converged at every code and corner;
the codes bench steps the code pins in Gray order with the macro powered. Still open: under
mismatch at ss_cold, 8 of 20 seeds have one code with no operating point (3 with the 8u sink
guard of the next entry), where the solver runs toward in 95 mV below the trip point.

Sink guard leakage at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sink guard was widened from 0.5u to 8u against the state with M1 off. At ss_hot with
200 uA of light its gate sits only 0.28 V below its source, and its 23 nA of leakage at 0.5u
grew to about 0.4 uA, a load on the 3 uA amplifier's output: the core outputs stayed 21.7 mV
apart after start-up (2u: 11.2 mV, 0.5u: 6.6 mV, limit 10 mV). The guard is back at 0.5u; the
state with M1 off is reached only through a failed operating point, which now stops the deck,
and at one crossed corner (``doc/crossings.rst``).

Feedback resistor value
~~~~~~~~~~~~~~~~~~~~~~~

The comment on rf1 gave 1.5 kohm, the value of the plan's budget. The kit's rsil model gives
1.31 kohm for 0.5u by 96u at tt (1.76 kohm at ss_hot, 0.90 kohm at ff_cold), which agrees with
V(in) - V(von) over the photocurrent; the comment now gives 1.3 kohm. The plan's 1.5 kohm was
not adopted, because the bandwidth at ss_hot has no room for it.

Input-driven bleeds instead of mirrored ones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS from vdd into v1 and an NMOS from v2 to ground, both gated by in, would bleed a fixed
share with no mirror and add gm at v1. At 0.9 V of drain voltage their drain-induced barrier
lowering made the share 0.77 and 0.84 instead of 0.625, and an offset of in moves the two
cascode currents in opposite directions, so M4 was cut off at ss_cold. The idea was dropped.

First macro
-----------

The weak follower, rf2 at 1.46 times rf1, the narrow cascodes and the long-diode cascode bias
of these entries were replaced in the core repair above.

Stack current spreads sixteen times, not three
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A self-biased 1u/2.5u inverter at L = 0.13 um carries 4 uA at ss_cold, 25 uA at tt and
66 uA at ff_hot, and its G spreads from 0.17 to 0.83 mS. At 1.14 V and -40 C the two
thresholds nearly fill the supply, so the inverter sits in weak inversion. Any current
that is a fixed fraction of the reference current is therefore wrong by a large factor at
some corner: a fixed 90 uA trim bleed took all of the cascode current at ss_cold and left
v1 at 1.1 V. Every current that must scale with the stack now follows it: the bleeds are mirrored
from sense devices at each half's input, and the cascode and follower biases from ``Iu``,
the current of one 1u/2.5u unit at the trip point of a replica of the right half.

The spread itself was cut by the length of the input devices. At L = 0.18 um the threshold
is lower than at 0.13 um, and a 1u/2.5u unit's G goes from 0.22 mS at ss_cold to 0.66 mS at
ff_hot, three times rather than five; its gate capacitance rises from 1.3 to 2.9 fF. With
twelve units at 0.13 um, ss_cold reached 61 dBOhm and 0.54 GHz; eighteen units at 0.18 um
reach 65 dBOhm and 1.1 GHz there, at 1.4 mW for the core at tt.

Replica inverter without cascodes misplaced the trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain diode-connected inverter sets its input devices at 0.6 V of drain voltage, while
the core's sit at 0.25 V. At L = 0.13 um the difference in drain-induced barrier lowering
moved the trip point enough to drive 53 uA through rf2 at tt, and the DC loop copied the
offset to the left half. The replica is now a copy of the cascode inverter (one ninth of the final core)
biased from the same cascode gates; its bleeds later gave way to narrower cascodes (see
Bias replica latched through its own cascode biases).

No PMOS diode drops only 0.2 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cascode bias put a long PMOS diode between vdd and the replica cascode to hold
v2 0.25 V below vdd. Its threshold is 0.57 V even at L = 4 um, so v2 fell to 0.6 V and the
feeding NMOS went into triode. vbp now comes from a PMOS replica at four times the core's
current density with its source on vdd. The NMOS side keeps a long NMOS diode (threshold
about 0.25 V) under a replica at the core's density.

Complementary follower headroom and speed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At L = 0.13 um the follower needs Vgs9 + Vsg10 near 1.2 V. At L = 1 um and about 1 uA/um
it fits in 0.94 V at ss_cold, but its gate capacitance (330 fF on v1 and 600 fF on v2 for
100u/200u) put poles near 1 GHz inside the TIA loop; the loop gain measured by double
injection at rf1 had 50 degrees of margin at tt. Halving the follower raised the margin to
59 degrees at tt and 61 degrees at ss_hot, and the peaking fell from 1.9 to 1.4 dB at tt;
the final core uses 40u/80u.

Right half input resistance is 1/G, whatever rf2 is
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower drives the right half's input, whose resistance is RF2/A = 1/G for a
high-gain cascode, about 200 ohm at tt. With a follower that fits the headroom, alpha is
0.3 to 0.5, not the 0.75 to 0.8 of the plan. At low frequency the cross-coupled cascodes
set the inverting gain (the common mode of v1 and v5 carries the error), so the core still
works, but the monitor ratio at code 8 came out near 0.75. rf2 is made 1.46 times rf1 and
the cascodes are narrow (2.2u and 5.5u), so the ratio sits near balance at mid-code.

Follower bias from diode replicas was 2:1 out of balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Diode-connected replicas of M9 and M10 run at 0.2 V less drain voltage than the real
follower. In weak inversion at L = 1 um that is a factor of two in current, so at ss_cold
the follower's two halves carried 43 and 16 uA and the difference flowed through rf2. The
follower bias is now a push-pull replica with its drains on the rails, held on the trip
point by a small servo amplifier.

DC loop latches with the sink at full current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the operating point came out with the sink at full current, ``in`` at 0.09 V
and M1 off. Once the sink draws more than the pedestal plus what the core's PMOS cascode
can source (about 140 uA at ss_cold), pulling ``in`` down pulls von down too, and the
loop's sign reverses. The same state follows a photocurrent step from 200 uA to zero,
because the sink is still set for 200 uA. Two first attempts failed: a short NMOS clamp at
``in`` on a trip-point replica needed 20u to hold ``in`` and put its junction on the input,
and a 360 uA series limiter in the sink left too little headroom, so at 200 uA the sink's
gate ran to the rail at tt. The fix is a small PMOS guard from the sink's gate to ground
with its gate on ``in``: it is off in use and pulls the sink's gate down once ``in`` is
pulled far below the trip point.

Bias replica latched through its own cascode biases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vbn was fed by a PMOS gated at vt and vbp by an NMOS gated at vt. A rise of vt then lowered
vbn and vbp, which weakened the replica's NMOS cascode and strengthened its PMOS one and
raised vt further: at ss_cold the solver settled with vt at 0.74 V and the core's v6 at
0.02 V. vbn is now fed from the Iu mirror and vbp pulled by a current from a PMOS at vt,
so both loops are negative. The replica's own bleeds, also fed from Iu, were a second
positive loop; its cascodes are narrowed to the mid-code density instead.

Bleeds outran the input devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bleeds a fixed share of the replica's current, ``in`` 30 mV below the trip point
at ss_cold left M1 carrying less than the bleed into v1; v1 rose, M3 cut off and the left
half ran on its PMOS side alone, a DC state that the loop accepted. Each half's bleeds now
follow its own input devices, sensed at ``in`` and ``inb``. Three details mattered. The
sense mirrors' pole was near 70 MHz, not the 100 kHz first assumed, and the bleeds carried
the signal (peaking 2.5 dB); an RC of 1 Mohm and 1 pF now filters each mirror. The sense
devices at 0.6 to 0.8 V of drain voltage carried far more than a twelfth of the core's
devices at 0.2 V; each now sits under a cascode like the core's. Series limiters on the
bleeds, biased like the core's cascodes, removed the dead state but looked like a second
cascode at signal frequency and cut the bandwidth at tt from 1.5 to 1.2 GHz; they were
taken out.

Trim steps of 9 % at the top codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a step of 0.4 Iu the top codes left the cascode with 39 % of the stack current, where
the ratio moves fastest: the codes bench gave 2 % at code 0 and 8.9 % at code 15 at tt. The
step is now a quarter Iu over 1.25 Iu fixed, and rf2 rose from 1.2 to 1.4 times rf1 to keep
the ratio centred. The range is then narrower, about +-6 % at tt and +-1.2 % at ff_hot,
where the cascodes are in strong inversion.

Trim acted on the wrong half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the final core the left bleed alone moved the monitor ratio by 3 % over the 16 codes at
tt, although inb followed the code by a third. The cross-coupling drives M7's gate from v1,
so M7 passes the inverting signal straight into vop and the right cascode sets the inverting
gain as much as the left one. The right half's bleed now runs on the inverted code (four
static inverters on the trim pins), which gives about 10 % of range at tt and 14 % at ss_hot.
At ff_hot, where the cascodes are in strong inversion, the range stays near 2 % and its sign
reverses; the ratio at code 8 spreads from 0.78 at ss_cold to 0.98 at ff_hot, so no single
centre covers every corner.

Operating point on the wrong branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loops in the macro (DC loop, follower servo, bias replica) gave ngspice several DC
solutions, and gmin stepping often found a wrong one at ss_cold. Guesses on the
bias loops' nodes help everywhere; guesses on ``in``, von and the sink's gate helped at zero
photocurrent but made the solver fail once photocurrent flowed, because those nodes move with
it. The fixture therefore sets only the bias guesses; the decks at zero photocurrent add
the core's from ``benches/quiet.inc``, and the decks with photocurrent (func, and the trim
bench's tone and THD decks) set them scaled to the DC photocurrent, with the sink's gate
3 mV higher per uA. Before that, the func deck took its operating point from ngspice's
transient fallback at ss_hot and ss_cold, and one or two seeds of the mismatch run were
voided. ``rshunt=1e12`` in the simulator options gives the
floating nodes of the 1 Mohm filters a DC path, so that source stepping completes where gmin
stepping fails. A long transient operating point with a supply ramp (300 us) was tried as the
operating point of every deck and left the monitors dead at ss_cold. The scaled guesses, the
retry without them and ``rshunt=1e12`` were all replaced in the core repair (see "Operating
points at ss_cold"): every deck now stops on a failed operating point.

DC loop saturates at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the stacks carry 30 to 45 uA and the pedestal 90 uA. Offsets of 5 to 15 mV at
inb need a correction that the left half, in weak inversion, can take only by moving far
from its trip point, and the loop can end with the sink off. This is not fixed; a
pedestal that follows the stack current is the likely cure. A constant floor under the
follower's bias current was tried for alpha at ss_cold and raised the gain there by 1.7 dB
but cost ss_hot 4 % of bandwidth; it was not kept.

Peaking near 1.5 dB at tt, and the cascode width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The peaking is in vop, not in von: von stayed within 0.5 dB of its 10 MHz value while vop
rose by 3.2 dB near 700 MHz. At low frequency the cross-coupled cascodes set the inverting
gain; above about 100 MHz the direct path through v1 and the follower takes over, and its
gain grows as the cascodes widen. Cascodes of 2u, 2.2u, 2.5u and 3u at fifteen units gave
1.17, 1.30, 1.63 and 1.83 dB of peaking at tt and 0.90 to 1.08 GHz at ss_cold; 2.2u at
eighteen units meets both with about 0.15 dB and 12 % to spare.

Feedback capacitors of 15 and 40 fF across the feedback resistors lowered the peaking at
ff_hot but not at tt, where it stayed at 1.5 dB, and cost bandwidth at ss_hot. The loop gain
of the left half, measured by double injection at rf1 in a private bench, showed that the
follower's gate load was the lever; the gate load at half the follower of the first cut
gave about 59 degrees of margin.

Matched dummies on v5 and v6 raised the peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MOS capacitors sized to the follower's input capacitance on v5 and v6 raised the peaking
at tt from 2.3 to 2.8 dB. The dummy is the high-pass capacitor into its bias resistor, as
on v1 and v2, without the follower's gate.

Output pair common mode
~~~~~~~~~~~~~~~~~~~~~~~

With the pair's gates near 0.9 V the tail had 0.135 V across it at ss_cold against a
Vdsat of 0.2 V. The gates are biased from vdd (port vbcm of tia_outbuf is tied to vdd in
tia_top, and tia_bias no longer drives it), and the monitor followers sit on the biased
gates, because on vop and von their sinks had no headroom.

Ports that differ from the plan
-------------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Reason
   * - tia_bias
     - takes ``in`` and ``inb``
     - the bleeds follow the current of each half's own input devices, sensed at its input
   * - tia_bias
     - no ``vbcm`` output
     - the output pair's gates are biased from vdd (see Output pair common mode)
   * - tia_bias, tia_core
     - the bleed outputs ``i1n``, ``i1p``, ``i5n``, ``i5p`` are wired to the core's nodes
       ``v1``, ``v2``, ``v5``, ``v6``, which tia_core brings out as ports
     - the bleeds are currents into and out of those nodes
   * - tia_dcr
     - ports ``vop von in vbota vbped vdd vss``; the pedestal's reference leg is in tia_bias
     - the reference leg is fed from the reference current, like the other bias lines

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
