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

## Results

The table below lists every row of the specification at each corner: tt (1.2 V, 27 C), ss_hot
(1.14 V, 85 C) and ss_cold (1.14 V, -40 C) with worst-case passives, ff_hot (1.26 V, 85 C) and
ff_cold (1.26 V, -40 C) with best-case passives. Every figure comes from the schematic: the core and
the high-pass are not drawn yet, so nothing is extracted, and the Python model is not built. Rows that
are not met stand, with their reasons, in `signoff/pending`. The mismatch row runs 20 fixed seeds at
tt; where one run of a row fails, signoff reports the row as not measured.

<!-- results: written by doc/results.py -->
Figures from signoff run of commit e3465ad on the development machine. Each cell is the value at that corner (a range where the row runs at
several photocurrents); an empty cell was not measured or is not required there.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|---|
| gain | at least 64 | dBOhm | 67.54 | 69.27 | 65.24 | 65.54 | 64.51 | met on the schematic |
| bandwidth | at least 1 | GHz | 1.633 | 1.253 | 1.131 | 1.12 | 2.115 | met on the schematic |
| peaking | at most 1.5 | dB | 1.186 | 1.382 | 1.297 | 0.09059 | 0.8702 | met on the schematic |
| noise | at most 400 | nA | 307.6 | 326.7 | 315.4 | 336.8 | 301.9 | met on the schematic |
| thd | at most 5 | % | 0.6045 | 0.9873 | 4.567 | 0.3666 | 0.6901 | met on the schematic |
| imbalance | at most 3 | % | 0.2229 | 0.549 | 0.2755 | 0.2065 | 0.2196 | met on the schematic |
| imbalance_mismatch | at most 3 | % | 0.02074 to 0.6895 |  |  |  |  | met on the schematic |
| dcr_phase_margin | at least 50 | deg | 89.44 to 91.57 | 88.35 to 89.58 | 82.77 to 86.77 | 94.75 to 96.16 | 91.57 to 93.95 | met on the schematic |
| power | at most 8 | mW | 3.015 |  |  |  |  | met on the schematic |
| trim_step | at most 3 | % | 0.8544 | 1.201 | 2.067 | 0.1998 | 0.5722 | met on the schematic |
| trim_range | at least 0 | % | 0.5171 | -4.203 | 1.828 | -0.2276 | 0.198 | missed on the schematic |
| function_typical | at least 40 | mV | 113 |  |  |  |  | met on the schematic |
| function | at least 40 | mV | 113 | 137.2 | 79.87 | 87.64 | 80.15 | met on the schematic |
| startup | at most 100 | us | 24.94 to 31.53 | 39.93 to 44.08 | 37.54 to 49.86 | 19.77 to 20.99 | 16.78 to 22.19 | met on the schematic |
| model_bandwidth | at most 10 | % |  |  |  |  |  | not measured |
| imbalance_untrimmed | no limit | % | 0.4302 | 0.991 | 0.76 | 0.188 | 0.1588 | measured on the schematic (stretch) |
| dynamic_range | at least 46 | dB |  |  |  |  |  | not measured (stretch) |
| supply_rejection | at least 20 | dB | 10.48 | 8.57 | 11.38 | 11.24 | 8.558 | missed on the schematic (stretch) |
<!-- end of results -->

Two rows are not met. The trim range misses at ss_hot and ff_hot: the monitor ratio at code 8
spreads from 0.89 to 1.01 over the corners, while the trim spans 2 % at ff_hot. The model row
waits for the model. Supply rejection, a stretch row, is about 10 dB better at the differential
output, not the 20 dB asked for.

![Differential transimpedance at each corner](doc/transimpedance.png)

![Eye of the 2 Gb/s PRBS7 at tt](doc/eye_tt.png)

![Monitor ratio against trim code](doc/trim_codes.png)

## Commands

| What | Command |
|---|---|
| main job: 2 Gb/s PRBS7 through the whole macro at the typical corner | `make function` |
| tests: the Python tests, then `signoff run` on every configuration in `signoff/`, then the pending list | `make test` |
| the plots and the results table above, from the last `signoff run` | `make docs LABEL="..."` |
| the ac, codes and pm benches at crossed corners, outside CI (results in `doc/crossings.rst`) | `make crossings` |

Both run on a machine with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`; `.ci/run` installs
the rest (make, pytest, numpy). The plots also need matplotlib.

`signoff` is a tool that this project needs: it judges every row at every corner and is installed on
the project's machines, not in this repository. Only a last line of `SIGNOFF PASS` is signed off; a
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
