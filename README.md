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
are not met stand, with their reasons, in `signoff/pending`. The locked mismatch row runs 20 fixed
seeds at tt; the project's own rows repeat the trim range at tt, ss_cold and ff_hot and the trimmed
imbalance at ss_cold and ff_hot over 20 seeds each. Where one run of a row fails, signoff reports the
row as not measured. The last four rows are the project's own.

<!-- results: written by doc/results.py -->
Figures from signoff run of commit d56039c on the development machine. Each cell is the value at that corner (a range where the row runs at
several photocurrents); an empty cell was not measured or is not required there.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Margin at the worst corner | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain | at least 64 | dBOhm | 68.83 | 70.79 | 66.92 | 68.16 | 65.7 | 1.7 at ff_cold | met on the schematic |
| bandwidth | at least 1 | GHz | 1.539 | 1.07 | 1.097 | 1.726 | 2.252 | 0.0697 at ss_hot | met on the schematic |
| peaking | at most 1.5 | dB | 1.061 | 1.124 | 2.308 | 0.5193 | 1.109 | -0.808 at ss_cold | missed on the schematic |
| noise | at most 400 | nA | 284.6 | 297 | 320 | 295.9 | 272.6 | 80 at ss_cold | met on the schematic |
| thd | at most 5 | % | 0.7353 | 0.971 | 3.556 | 0.8092 | 0.3514 | 1.44 at ss_cold | met on the schematic |
| imbalance | at most 3 | % | 0.1387 | 0.1684 | 0.1274 | 0.1153 | 0.1703 | 2.83 at ff_cold | met on the schematic |
| imbalance_mismatch | at most 3 | % | 0.02017 to 0.6716 |  |  |  |  | 2.33 at tt sample 10 | met on the schematic |
| dcr_phase_margin | at least 50 | deg | 91.64 to 93.16 | 91.95 to 93.19 | 88.2 to 90.37 | 94.5 to 95.32 | 91.85 to 93.95 | 38.2 at ss_cold ipd=0.0002 | met on the schematic |
| power | at most 8 | mW | 4.164 |  |  |  |  | 3.84 at tt | met on the schematic |
| trim_step | at most 3 | % | 1.998 | 2.36 | 2.192 | 1.271 | 1.787 | 0.64 at ss_hot | met on the schematic |
| trim_range | at least 0 | % | 14.09 | 16.11 | 12.85 | 6.427 | 11.97 | 6.43 at ff_hot | met on the schematic |
| function_typical | at least 40 | mV | 128 |  |  |  |  | 88 at tt | met on the schematic |
| function | at least 40 | mV | 128 | 158.7 | 102.8 | 118.2 | 92.92 | 52.9 at ff_cold | met on the schematic |
| startup | at most 100 | us | 25.07 to 30.66 | 44.07 to 44.81 | 44.27 to 54.4 | 19.48 to 21.7 | 17.22 to 23.87 | 45.6 at ss_cold ipd=0.0 | met on the schematic |
| model_bandwidth | at most 10 | % |  |  |  |  |  |  | not measured |
| imbalance_untrimmed | no limit | % | 0.1387 | 0.1684 | 0.01412 | 0.2166 | 0.1703 |  | measured on the schematic (stretch) |
| dynamic_range | at least 46 | dB |  |  |  |  |  |  | not measured (stretch) |
| supply_rejection | at least 20 | dB | 7.667 | 8.942 | 8.67 | 12.51 | 5.246 | -14.8 at ff_cold | missed on the schematic (stretch) |
| inverting_gain | at least -1.2, at most -0.7 |  | -0.8384 | -0.8204 | -0.8202 | -0.8494 | -0.845 | 0.12 at ss_cold | met on the schematic |
| trim_range_mismatch | at least 0 | % |  |  |  |  |  |  | not measured |
| imbalance_mismatch_corners | at most 3 | % |  |  | 0.002858 to 0.6857 | 0.01899 to 0.6147 |  | 2.31 at ss_cold sample 20 | met on the schematic |
| startup_offset | at most 100 | us | 24.29 to 26.63 | 43.39 to 55.25 | 44.36 to 45.21 | 17.81 to 21.91 | 16.07 to 19.21 | 44.8 at ss_hot ipd=0.0002 offset=-0.024 | met on the schematic |
<!-- end of results -->

Three rows are not met, and `signoff/pending` lists them. Peaking is 2.3 dB at ss_cold, where the
loop that the inverting path closes through the cross-coupling meets the slow pole at v1 and v2;
the attempts are recorded in `doc/design_notes.rst`. The trim range over mismatch has no value,
because at ss_cold 8 of 20 seeds have one code with no operating point; of the seeds that ran,
the range reaches past balance by 6.9 to 14.9 % at tt, 3.1 to 9.0 % at ff_hot and -0.9 to 14.7 %
at ss_cold. The model row waits for the model. Supply rejection, a stretch row, is 5 to 13 dB
better at the differential output, not the 20 dB asked for. The typical part balances at code 8
(monitor ratio 0.995), every stack device of the core is saturated at every corner (least margin
28 mV, at ff_hot), and V(inb)/V(in) is -0.82 to -0.85. The schematic keeps 1.7 dB of gain to spare
at ff_cold but only 7 % of bandwidth at ss_hot, short of the margin wanted for extraction.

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
