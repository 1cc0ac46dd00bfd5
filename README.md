# coarsetrim-tia

A differential transimpedance front end for each receive lane of a short-reach optical link, as a
hard macro on IHP SG13G2 sg13_lv devices from one 1.2 V supply. A single-ended photodiode drives a
cross-coupled cascode inverter TIA; a high-pass and a complementary source follower copy the first
half's inverted signal onto the second half, so the core delivers a differential output that a
resistively loaded pair buffers. A 4-bit current trim balances the two outputs in production.

The results table and block diagram are filled in from the sign-off run.

## Commands

| What | Command |
|---|---|
| main job: 2 Gb/s PRBS7 through the whole macro at the typical corner | `make function` |
| tests: Python tests, then `signoff run` on every configuration in `signoff/`, then the pending list | `make test` |

`signoff` is a tool that this project needs; it is installed on the project's machines and judges
every row. Only a last line of `SIGNOFF PASS` is signed off.
