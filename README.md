# coarsetrim-tia

coarsetrim-tia is a differential transimpedance front end, a hard macro for each receive lane of a
short-reach optical link. It is built from IHP SG13G2 sg13_lv devices on one 1.2 V supply and turns
the current of a single-ended photodiode into a differential voltage of 64 dBOhm or more over 1 GHz.

The core is a cross-coupled cascode inverter TIA. The photodiode drives the left cascode inverter and
its rsil feedback resistor. The drains of its input devices (v1, v2) drive the right half's input
through an RC high-pass and a complementary source follower that carries about the stack current,
so the right half, equal to the left one, produces the inverted output; each cascode's gate is AC
coupled to the source of the opposite cascode. Bleed currents flow into v1 and out of v2 (v5 and v6
on the right), mirrored from a sense device at the trip point of a replica of the right half, so
they follow the input devices' current over the corners but not the signal; the cascodes carry
the rest. A 4-bit binary-weighted part of
those bleeds, the right half on the inverted code, is the trim that balances the two outputs; it is
set once in production by a Python procedure that reads two monitor pins. A DC-restoration loop
removes the photodiode's DC current, and an AC-coupled differential pair buffers the core onto 100 fF
per side.

The kit is IHP's open SG13G2 PDK, release 0.3.0, as installed under `$PDK_ROOT/ihp-sg13g2`.

```
                   iref  t3..t0
                     |     |
             +-------v-----v-------+  vbn vbp vbsn vbsp vbtail vbmon vbota vbped
             |      tia_bias       |  replica of the right half, trim bleeds, follower servos
             +--+----------------+-+
   bleeds i1n i1p|                |i5n i5p
                 |                |
 photodiode  +---v----------------v--+ von, vop  +------------------------+ outp --> 100 fF
 --->--+---->|        tia_core       |---+------>|       tia_outbuf       | outn --> 100 fF
       | in  | cascode inverters,    |   |       | AC coupling, NMOS pair,| monp, monn (trim)
       |     | rf1, rf2, cross-coupl.|   |       | rppd loads, monitors   |
       |     +---^---------------+---+   |       +------------------------+
       |     inb |               | v1 v2 |       +------------------------+
       |     +---+---------------v---+   +------>|        tia_dcr         |
       |     |       tia_hpbuf       |           | RC low-pass, 5T OTA,   |
       |     | high-pass, follower   |           | sink, pedestal, guard  |
       |     +-----------------------+           +-----------+------------+
       +-----------------------------------------------------+  sink at in
```

## Ports of tia_top

| Port | Direction | Function |
|---|---|---|
| in | input | photodiode anode; photocurrent flows into the pin |
| outp, outn | output | differential output, for a load of 100 fF each |
| monp, monn | output | single-ended monitors of vop and von for the production trim |
| iref | input | 20 uA reference current into the pin |
| t3, t2, t1, t0 | input | static trim code, t3 the MSB, 8 by default |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) and ground |

Each block is one SPICE subcircuit in `spice/`, with the reason for each size beside the device;
`spice/tia_top.spice` wires them and is included by the testbenches. The design choices and every
failure met while designing are in `doc/design_notes.rst`; the review of the plan and the test that
covers each finding are in `doc/design_review.rst`.

## Production trim

`tia/trim.py` holds the procedure, and `benches/trim.py` runs it against the transistors at each
corner. A 10 MHz photocurrent tone is applied; the amplitudes at monp and monn are read at code 8 and
at one end code (0 when the ratio at code 8 is above one, 15 when below), the ratio is interpolated in
its logarithm, and the nearest code is set. The bench then reads the amplitude imbalance at outp and
outn at that code and at code 8, and the THD of outp - outn for 100 uA peak-to-peak at 50 MHz over
the last 5 of 40 periods, which must agree within 1 % with the 5 periods before.

## Layout

tia_core and tia_hpbuf are drawn by one KLayout script, `layout/tia_layout.py`, from the kit's
PCells placed by coordinates; `make layout` writes their GDS into `build/layout`. Each device pair
of the core is a row of two-finger units in ABBA order with a dummy unit at each end. rf1 and
rf2 are eight rsil segments each, interdigitated between two dummy segments. The cross-coupling
capacitors and their resistors stand in mirrored columns, and the dummy load on v5 and v6 is
drawn as the mirror image of tia_hpbuf, which abuts the core's left edge in the lane. The
bounding boxes are 17,329 um^2 for tia_core and 4,676 um^2 for tia_hpbuf, most of it capacitors.
Both cells are clean in the kit's KLayout DRC deck and match their schematics in LVS (Magic and
Netgen, through `signoff run signoff/core.toml`); the kit's antenna deck, which signoff does not
run, passes through `make antenna`. The bias generator, the DC-restoration loop and the output
buffer are not drawn.

![Layout of tia_core](doc/layout_tia_core.png)

![Layout of tia_hpbuf](doc/layout_tia_hpbuf.png)

The pictures are drawn from the GDS by `layout/png.py` (`make layout-png`).

## Model

`tia/model.py` is the lane's model: the two halves' small-signal equations on the nets in, v1, v2,
von, inb, v5, v6, vop and the follower's bias lines, the damping resistor RD between von and vop,
the follower, the bleeds, the output pair, the DC loop, the noise of every block, and the
harmonics of the large-signal transfer. The model bench (`benches/model.py`, in
`signoff/tia.toml`) fits it at each corner from simulations of the single blocks through the
same netlists as every other bench, then holds its bandwidth against
an ac run of the whole lane (the model_bandwidth row) and prints its dynamic range and the DC
loop's phase margin, whose loop gain is defined as in the pm bench. `make records LABEL="..."`
writes the records that use it (THD against amplitude, the monitor ratio at the fitted codes,
the trim range over the mismatch run, the noise density) into `doc/records.rst`. The model is
described in `doc/datasheet.rst` and, with the failures met while it was fitted, in
`doc/design_notes.rst`, "Model".

## Results

The table below lists every row of the specification at each corner: tt (1.2 V, 27 C), ss_hot
(1.14 V, 85 C) and ss_cold (1.14 V, -40 C) with worst-case passives, ff_hot (1.26 V, 85 C) and
ff_cold (1.26 V, -40 C) with best-case passives. Every figure simulates tia_core and tia_hpbuf as
Magic extracts them from the layout (capacitance only) and tia_bias, tia_dcr and tia_outbuf from
their schematics; the status column says so. The model rows come from the model fitted at each corner. Rows that are not met stand, with their reasons, in `signoff/pending`. The locked
mismatch row runs 20 fixed seeds at tt; the project's own rows repeat the trim range at tt,
ss_cold and ff_hot and the trimmed imbalance at ss_cold and ff_hot over 20 seeds each. Where one
run of a row fails, signoff reports the row as not measured. The rows after supply_rejection
are the project's own.

<!-- results: written by doc/results.py -->
Figures from signoff run of commit 3ae9d1f on the development machine. Each cell is the value at that corner (a range where the row runs at
several photocurrents); an empty cell was not measured or is not required there.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Margin at the worst corner | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain | at least 64 | dBOhm | 68.45 | 70.19 | 66.5 | 68.13 | 65.6 | 1.59 at ff_cold | met with tia_core and tia_hpbuf extracted |
| bandwidth | at least 1 | GHz | 1.661 | 1.138 | 1.029 | 1.859 | 2.416 | 0.0292 at ss_cold | met with tia_core and tia_hpbuf extracted |
| peaking | at most 1.5 | dB | 0.0104 | 0.00226 | 1.085 | 0.02211 | 0.02618 | 0.415 at ss_cold | met with tia_core and tia_hpbuf extracted |
| noise | at most 400 | nA | 222.2 | 250.2 | 281.7 | 244.6 | 234.3 | 118 at ss_cold | met with tia_core and tia_hpbuf extracted |
| thd | at most 5 | % | 0.5614 | 0.6516 | 1.962 | 0.4132 | 0.3342 | 3.04 at ss_cold | met with tia_core and tia_hpbuf extracted |
| imbalance | at most 3 | % | 0.0589 | 0.07661 | 0.1281 | 0.07354 | 0.1494 | 2.85 at ff_cold | met with tia_core and tia_hpbuf extracted |
| imbalance_mismatch | at most 3 | % | 0.004124 to 0.6307 |  |  |  |  | 2.37 at tt sample 2 | met with tia_core and tia_hpbuf extracted |
| dcr_phase_margin | at least 50 | deg | 80.02 to 84.73 | 82.2 to 85.21 | 81.28 to 85.69 | 82.63 to 86.54 | 79.79 to 84.86 | 29.8 at ff_cold ipd=0.0002 | met with tia_core and tia_hpbuf extracted |
| power | at most 8 | mW | 3.89 |  |  |  |  | 4.11 at tt | met with tia_core and tia_hpbuf extracted |
| trim_step | at most 3 | % | 1.918 | 2.111 | 2.777 | 1.479 | 1.751 | 0.223 at ss_cold | met with tia_core and tia_hpbuf extracted |
| trim_range | at least 0 | % | 12.45 | 14.06 | 7.767 | 8.096 | 10.29 | 7.77 at ss_cold | met with tia_core and tia_hpbuf extracted |
| function_typical | at least 40 | mV | 107.9 |  |  |  |  | 67.9 at tt | met with tia_core and tia_hpbuf extracted |
| function | at least 40 | mV | 107.9 | 100.9 | 72.17 | 100.5 | 79.81 | 32.2 at ss_cold | met with tia_core and tia_hpbuf extracted |
| startup | at most 100 | us | 14.19 to 16.91 | 20.92 to 24.13 | 29.91 to 36.46 | 9.24 to 9.536 | 9.835 to 11.72 | 63.5 at ss_cold ipd=0.0 | met with tia_core and tia_hpbuf extracted |
| model_bandwidth | at most 10 | % | 3.265 | 3.064 | 2.367 | 4.566 | 3.493 | 5.43 at ff_hot | met by the model, fitted with tia_core and tia_hpbuf extracted |
| imbalance_untrimmed | no limit | % | 0.1434 | 0.07661 | 0.5554 | 0.188 | 0.2211 |  | measured with tia_core and tia_hpbuf extracted (stretch) |
| dynamic_range | at least 46 | dB | 54.77 | 52.15 | 54.07 | 53.94 | 57.16 | 6.15 at ss_hot | met by the model, fitted with tia_core and tia_hpbuf extracted (stretch) |
| supply_rejection | at least 20 | dB | 5.227 | 4.081 | 4.757 | 6.522 | 4.235 | -15.9 at ss_hot | missed with tia_core and tia_hpbuf extracted (stretch) |
| inverting_gain | at least -1.2, at most -0.7 |  | -0.8129 | -0.8151 | -0.8934 | -0.8431 | -0.8066 | 0.107 at ff_cold | met with tia_core and tia_hpbuf extracted |
| trim_range_mismatch | at least 0 | % | 1.174 to 14.81 |  | -5.838 to 14.01 | 1.688 to 10.63 |  | -5.84 at ss_cold sample 1 | missed with tia_core and tia_hpbuf extracted |
| trim_supply | at most 0.5 |  | 0.2023 |  | 2.378 | 0.8444 |  | -1.88 at ss_cold | missed with tia_core and tia_hpbuf extracted |
| imbalance_mismatch_corners | at most 3 | % |  |  | 0.00119 to 0.6096 | 0.005856 to 0.5444 |  | 2.39 at ss_cold sample 2 | met with tia_core and tia_hpbuf extracted |
| startup_offset | at most 100 | us | 14.04 to 14.78 | 21.43 to 21.53 | 28.89 to 32.58 | 9.73 to 9.747 | 9.672 to 10.5 | 67.4 at ss_cold ipd=0.0002 offset=0.024 | met with tia_core and tia_hpbuf extracted |
| startup_input | at most 100 | us | 12.22 to 13.16 | 17.08 to 18.46 | 27.27 to 32.35 | 7.214 to 7.939 | 8.736 to 9.52 | 67.7 at ss_cold ipd=0.0 | met with tia_core and tia_hpbuf extracted |
| light_step_input | at most 50 | us | 3.448 | 5.451 | 10.23 | 2.47 | 2.146 | 39.8 at ss_cold | met with tia_core and tia_hpbuf extracted |
| light_step_outputs | at most 50 | us | 7.582 | 10.11 | 13.41 | 8.695 | 6.059 | 36.6 at ss_cold | met with tia_core and tia_hpbuf extracted |
| forward_flatness | at most 1 | dB | 0.03112 to 0.03231 | 0.05414 to 0.05641 | 0.1242 to 0.1252 | 0.04288 to 0.0448 | 0.0326 to 0.03337 | 0.875 at ss_cold ipd=0.0002 | met with tia_core and tia_hpbuf extracted |
| servo_a_phase_margin | at least 45 | deg | 82.04 | 85.14 | 82.36 | 81.6 | 77.94 | 32.9 at ff_cold | met with tia_core and tia_hpbuf extracted |
| servo_b_phase_margin | at least 45 | deg | 79.92 | 83.31 | 80.32 | 79.06 | 75.38 | 30.4 at ff_cold | met with tia_core and tia_hpbuf extracted |
| model_phase_margin | at least 50 | deg | 77.4 | 79.56 | 78.63 | 80.95 | 77.37 | 27.4 at ff_cold | met by the model, fitted with tia_core and tia_hpbuf extracted |
<!-- end of results -->

Two rows are not met, and `signoff/pending` lists them. The trim range over mismatch misses
balance in 2 of 20 seeds at ss_cold (by 5.84 and 4.18 %), while every seed is covered at tt
(1.17 to 14.8 %) and ff_hot (1.69 to 10.6 %). The project's own trim_supply row, which holds the
code-8 monitor ratio within half a trim step from 1.14 to 1.26 V, is met at tt (0.20 steps) and
missed at ss_cold (2.38) and ff_hot (0.84). At ss_cold the core runs at a fifth of its typical
stack current and the balance follows its low loop gain (`doc/design_notes.rst`, tia_bias). The
model's bandwidth lies within 4.6 % of the transistors' at every corner. One stretch row is
missed: supply rejection is 4.1 to 6.5 dB better at the differential output, not the 20 dB asked
for. The dynamic range from the model is 52.2 to 57.2 dB. On the extracted core, ss_cold keeps
2.9 % of bandwidth (1.029 GHz) and 0.41 dB of peaking margin (1.09 dB). The typical part balances at code 8 (monitor ratio
0.990), and V(inb)/V(in) is -0.81 to -0.89.

The bias generator takes its bleeds from a sense device at the replica's trip point, so the DC
loop's forward path (photocurrent to von, sink gate held) is flat within 0.13 dB from 100 Hz to
10 MHz, and the loop keeps 79.8 to 86.5 degrees. The two servos that drive the follower's gate
biases keep 75.4 to 85.1 degrees. After photocurrent steps of up to 200 uA, `in` settles within
10 mV of its operating point in 2.1 to 10.2 us and the outputs' split in 6.1 to 13.4 us; after
start-up `in` settles in 7.2 to 32.4 us.

`signoff run signoff/core.toml` passes in the same run: DRC and LVS of both cells, the bandwidth
at the output buffer at the five corners, and the planted layout fault, the NMOS cross-coupling
wires swapped, which LVS catches. `signoff run signoff/op.toml` passes too. It reads the core's
stack devices and every mirror, tail and cascode of tia_bias and tia_dcr on the schematic,
because the capacitance-only extraction keeps the DC point and numbers the devices afresh
(figures from that run):

| Least vds - vdsat (mV) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| input devices M1, M2, M5, M6 | 32.9 | 41.3 | 53.2 | 9.5 | 27.1 |
| cascodes M3, M4, M7, M8 | 141.8 | 132.8 | 244.6 | 43.9 | 145.6 |
| tia_bias and tia_dcr, mirrors, tails and cascodes | 102.7 | 58.7 | 87.8 | 52.9 | 152.2 |

The input devices' margin at ff_hot fell from 29.0 mV with the old bias to 9.5 mV, because the
re-centred trim bleeds the right half less and v5 sits 36 mV below v1; the core's own repair
takes it up.

![Differential transimpedance at each corner](doc/transimpedance.png)

![Eye of the 2 Gb/s PRBS7 at tt](doc/eye_tt.png)

![Monitor ratio against trim code](doc/trim_codes.png)

## Commands

| What | Command |
|---|---|
| main job: 2 Gb/s PRBS7 through the whole macro at the typical corner | `make function` |
| tests: the Python tests, the layout and its antenna check, then `signoff run` on every configuration in `signoff/`, then the pending list | `make test` |
| the GDS of tia_core and tia_hpbuf in `build/layout` | `make layout` |
| the kit's antenna rules on both cells | `make antenna` |
| the layout pictures in `doc/` | `make layout-png` |
| the plots and the results table above, from the last `signoff run` | `make docs LABEL="..."` |
| the ac, codes and pm benches at crossed corners, outside CI (results in `doc/crossings.rst`) | `make crossings` |
| the model's long records, outside CI (results in `doc/records.rst`) | `make records LABEL="..."` |

They run on a machine with ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`;
`.ci/run` installs the rest (make, pytest, numpy, and KLayout where it is missing). The plots
also need matplotlib.

`signoff/tia.toml` holds every row of the specification, `signoff/core.toml` holds the drawn
cells to DRC, LVS and the bandwidth row, and `signoff/op.toml` holds the saturation margins of
the stack devices and of every mirror, tail and cascode of the bias and DC-loop blocks on the
schematic. `.ci/run` on a clean clone of commit 0c4bcd3, with an
empty HOME, took 31 minutes on this machine's 8 cores and ended with exit status 0
(`SIGNOFF PASS` for core and op, `SIGNOFF OPEN` for tia with the one row listed above, both
planted circuit faults caught).

`signoff` is a tool that this project needs: it judges every row at every corner and is installed on
the project's machines, not in this repository. Only a last line of `SIGNOFF PASS` is signed off; a
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
