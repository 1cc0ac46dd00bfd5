# coarsetrim-tia

coarsetrim-tia is a differential transimpedance front end, a hard macro for each receive lane of a
short-reach optical link. It is built from IHP SG13G2 sg13_lv devices on one 1.2 V supply and turns
the current of a single-ended photodiode into a differential voltage of 64 dBOhm or more over 1 GHz.

The core is a cross-coupled cascode inverter TIA. The photodiode drives the left cascode inverter and
its rsil feedback resistor. The drains of its input devices (v1, v2) drive the right half's input
through an RC high-pass and a complementary source follower that carries about the stack current,
so the right half, equal to the left one, produces the inverted output; each cascode's gate is AC
coupled to the source of the opposite cascode. Bleed currents of about 70 % of each input device's
own current flow into v1 and out of v2 (v5 and v6 on the right), so the cascodes carry the rest and
their transconductance is near a quarter of the input devices'. A 4-bit binary-weighted part of
those bleeds, the right half on the inverted code, is the trim that balances the two outputs; it is
set once in production by a Python procedure that reads two monitor pins. A DC-restoration loop
removes the photodiode's DC current, and an AC-coupled differential pair buffers the core onto 100 fF
per side.

The kit is IHP's open SG13G2 PDK, release 0.3.0, as installed under `$PDK_ROOT/ihp-sg13g2`.

```
                   iref  t3..t0
                     |     |
             +-------v-----v-------+  vbn vbp vbsn vbsp vbtail vbmon vbota vbped
             |      tia_bias       |  replica of the right half, trim bleeds, follower servo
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
von, inb, v5, v6, vop and the follower's bias lines, the follower, the bleeds, the output pair,
the DC loop, the noise of every block, and the harmonics of the large-signal transfer. The model
bench (`benches/model.py`, in `signoff/tia.toml`) fits it at each corner from simulations of the
single blocks through the same netlists as every other bench, then holds its bandwidth against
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
run of a row fails, signoff reports the row as not measured. The last five rows are the
project's own.

<!-- results: written by doc/results.py -->
Figures from signoff run of commit 4210583 on the development machine. Each cell is the value at that corner (a range where the row runs at
several photocurrents); an empty cell was not measured or is not required there.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Margin at the worst corner | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain | at least 64 | dBOhm | 68.07 | 69.88 | 65.82 | 67.6 | 65.12 | 1.12 at ff_cold | met with tia_core and tia_hpbuf extracted |
| bandwidth | at least 1 | GHz | 1.653 | 1.128 | 1.021 | 1.854 | 2.412 | 0.0213 at ss_cold | met with tia_core and tia_hpbuf extracted |
| peaking | at most 1.5 | dB | 0.011 | 0.2572 | 1.217 | 0.02297 | 0.02756 | 0.283 at ss_cold | met with tia_core and tia_hpbuf extracted |
| noise | at most 400 | nA | 225.3 | 266.5 | 296.2 | 245.9 | 231.1 | 104 at ss_cold | met with tia_core and tia_hpbuf extracted |
| thd | at most 5 | % | 0.6841 | 0.8503 | 3.239 | 0.5034 | 0.35 | 1.76 at ss_cold | met with tia_core and tia_hpbuf extracted |
| imbalance | at most 3 | % | 0.04645 | 0.01161 | 0.1036 | 0.07108 | 0.1079 | 2.89 at ff_cold | met with tia_core and tia_hpbuf extracted |
| imbalance_mismatch | at most 3 | % | 0.01701 to 0.4979 |  |  |  |  | 2.5 at tt sample 12 | met with tia_core and tia_hpbuf extracted |
| dcr_phase_margin | at least 50 | deg | 92.04 to 93.75 | 92.65 to 94.1 | 88.59 to 90.41 | 94.67 to 95.6 | 92.13 to 94.3 | 38.6 at ss_cold ipd=0.0002 | met with tia_core and tia_hpbuf extracted |
| power | at most 8 | mW | 4.159 |  |  |  |  | 3.84 at tt | met with tia_core and tia_hpbuf extracted |
| trim_step | at most 3 | % | 2.037 | 2.405 | 2.198 | 1.289 | 1.816 | 0.595 at ss_hot | met with tia_core and tia_hpbuf extracted |
| trim_range | at least 0 | % | 13.22 | 15.1 | 12.06 | 5.457 | 11.14 | 5.46 at ff_hot | met with tia_core and tia_hpbuf extracted |
| function_typical | at least 40 | mV | 101.5 |  |  |  |  | 61.5 at tt | met with tia_core and tia_hpbuf extracted |
| function | at least 40 | mV | 101.5 | 92.08 | 58.57 | 94.04 | 76.44 | 18.6 at ss_cold | met with tia_core and tia_hpbuf extracted |
| startup | at most 100 | us | 26.18 to 31.67 | 47.09 to 47.75 | 52 to 60.6 | 19.64 to 21.52 | 17.94 to 23.95 | 39.4 at ss_cold ipd=0.0 | met with tia_core and tia_hpbuf extracted |
| model_bandwidth | at most 10 | % | 2.876 | 2.923 | 2.761 | 3.086 | 2.714 | 6.91 at ff_hot | met by the model, fitted with tia_core and tia_hpbuf extracted |
| imbalance_untrimmed | no limit | % | 0.1386 | 0.1437 | 0.004286 | 0.2264 | 0.1856 |  | measured with tia_core and tia_hpbuf extracted (stretch) |
| dynamic_range | at least 46 | dB | 54.29 | 51.46 | 43.79 | 53.4 | 56.78 | -2.21 at ss_cold | missed by the model, fitted with tia_core and tia_hpbuf extracted (stretch) |
| supply_rejection | at least 20 | dB | 5.321 | 3.736 | 4.337 | 8.422 | 4.756 | -16.3 at ss_hot | missed with tia_core and tia_hpbuf extracted (stretch) |
| inverting_gain | at least -1.2, at most -0.7 |  | -0.8259 | -0.8067 | -0.8067 | -0.8335 | -0.8343 | 0.107 at ss_hot | met with tia_core and tia_hpbuf extracted |
| trim_range_mismatch | at least 0 | % | 3.782 to 15.62 |  | -6.951 to 17.39 | 1.562 to 8.533 |  | -6.95 at ss_cold sample 7 | missed with tia_core and tia_hpbuf extracted |
| imbalance_mismatch_corners | at most 3 | % |  |  | 0.0009726 to 0.4771 | 0.02936 to 0.5147 |  | 2.49 at ff_hot sample 12 | met with tia_core and tia_hpbuf extracted |
| startup_offset | at most 100 | us | 25.55 to 27.61 | 45.76 to 60.88 | 51 to 53.88 | 18.1 to 21.95 | 16.79 to 19.98 | 39.1 at ss_hot ipd=0.0002 offset=-0.024 | met with tia_core and tia_hpbuf extracted |
| model_phase_margin | at least 50 | deg | 95.89 | 99.62 | 106.3 | 95.53 | 94.84 | 44.8 at ff_cold | met by the model, fitted with tia_core and tia_hpbuf extracted |
<!-- end of results -->

One binding row is not met, and `signoff/pending` lists it. The trim range over mismatch misses
balance in 2 of 20 seeds at ss_cold (by 6.95 and 0.92 %), while every seed is covered at tt
(3.8 to 15.6 %) and ff_hot (1.6 to 8.5 %); the model, over the same seeds, finds the same two
samples short. The model's bandwidth lies within 3.1 % of the transistors' at every corner.
Two stretch rows are missed and listed too. The dynamic range from the model is 43.8 dB at
ss_cold, where THD reaches 5 % at 135 uA peak-to-peak, against 46 dB (51 to 57 dB at the other
corners). Supply rejection is 4 to 8 dB better at the differential output, not the 20 dB asked
for. On the extracted core, ss_cold keeps 2 % of bandwidth and 0.28 dB of peaking. The
extraction holds capacitance only, and the wiring resistance in the feedback resistors that it
leaves out (about 60 and 50 ohm by hand) takes ss_cold to 1.010 GHz in a run with it added.
The typical part balances at code 8 (monitor ratio 0.986), and V(inb)/V(in) is -0.81 to -0.83.

Rows added since that run are not in the table. They hold the bias generator and the DC loop
(review findings 19 and 20) and are measured on the same circuits. Those the circuits miss stand
in `signoff/pending` with their figures:
- the DC loop's forward path is flat within 1 dB from 100 Hz to 10 MHz (12.9 dB at ss_cold);
- `in` and the split of the core outputs settle after light steps, and `in` after start-up;
- the trimmed ratio holds over the supply (0.78 steps at ss_cold);
- every mirror, tail and cascode of tia_bias and tia_dcr keeps 50 mV in `signoff/op.toml`.

The repair itself has not landed. `doc/design_notes.rst` (tia_bias and tia_dcr) records the
exploration netlists that met the loop's rows, and why they are not yet robust.

On commit 4210583, `signoff run signoff/core.toml` passes: DRC and LVS of both cells, the bandwidth at the output
buffer at the five corners (1.021 to 2.412 GHz, the same runs as above), and the planted layout
fault, the NMOS cross-coupling wires swapped, which LVS catches. `signoff run signoff/op.toml`
passes too. It reads the stack devices on the schematic, because the capacitance-only
extraction keeps the DC point and numbers the devices afresh (figures from that run):

| Least vds - vdsat (mV) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| input devices M1, M2, M5, M6 | 39.5 | 43.4 | 46.6 | 29.0 | 39.5 |
| cascodes M3, M4, M7, M8 | 140.7 | 134.2 | 259.1 | 33.5 | 136.5 |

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
cells to DRC, LVS and the bandwidth row, and `signoff/op.toml` holds the stack devices'
saturation margins on the schematic. `.ci/run` on a clean clone of commit 0c4bcd3, with an
empty HOME, took 31 minutes on this machine's 8 cores and ended with exit status 0
(`SIGNOFF PASS` for core and op, `SIGNOFF OPEN` for tia with the one row listed above, both
planted circuit faults caught).

`signoff` is a tool that this project needs: it judges every row at every corner and is installed on
the project's machines, not in this repository. Only a last line of `SIGNOFF PASS` is signed off; a
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
