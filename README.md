# coarsetrim-tia

coarsetrim-tia is a differential transimpedance front end, a hard macro for each receive lane of a
short-reach optical link. It is built from IHP SG13G2 sg13_lv devices on one 1.2 V supply and turns
the current of a single-ended photodiode into a differential voltage of 64 dBOhm or more over 1 GHz.

The core is a cross-coupled cascode inverter TIA. The photodiode drives the left cascode inverter and
its rsil feedback resistor. The drains of its input devices (v1, v2) reach the right inverter through
an RC high-pass and a complementary source follower, so the right half produces the inverted output,
and each cascode's gate is AC coupled to the source of the opposite cascode, which sets the inverting
path's gain. A 4-bit current trim bleeds current around the left cascodes to balance the two outputs;
it is set once in production by a Python procedure that reads two monitor pins. A DC-restoration loop
removes the photodiode's DC current, and an AC-coupled differential pair buffers the core onto 100 fF
per side.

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
outn at that code and at code 8, and the THD of outp - outn for 100 uA peak-to-peak at 50 MHz.

## Results

The table below lists every row of the specification at each corner: tt (1.2 V, 27 C), ss_hot
(1.14 V, 85 C) and ss_cold (1.14 V, -40 C) with worst-case passives, ff_hot (1.26 V, 85 C) and
ff_cold (1.26 V, -40 C) with best-case passives. Every figure comes from the schematic: the core and
the high-pass are not drawn yet, so nothing is extracted, and the Python model is not built. Rows that
are not met stand, with their reasons, in `signoff/pending`. The mismatch row runs 20 fixed seeds at
tt; where one run of a row fails, signoff reports the row as not measured.

<!-- results: written by doc/results.py -->
<!-- end of results -->

![Differential transimpedance at each corner](doc/transimpedance.png)

![Eye of the 2 Gb/s PRBS7 at tt](doc/eye_tt.png)

![Monitor ratio against trim code](doc/trim_codes.png)

## Commands

| What | Command |
|---|---|
| main job: 2 Gb/s PRBS7 through the whole macro at the typical corner | `make function` |
| tests: the Python tests, then `signoff run` on every configuration in `signoff/`, then the pending list | `make test` |
| the plots and the results table above, from the last `signoff run` | `make docs LABEL="..."` |

Both run on a machine with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`; `.ci/run` installs
the rest (make, pytest, numpy). The plots also need matplotlib.

`signoff` is a tool that this project needs: it judges every row at every corner and is installed on
the project's machines, not in this repository. Only a last line of `SIGNOFF PASS` is signed off; a
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
