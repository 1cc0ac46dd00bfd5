.subckt tia_hpbuf v1 v2 inb vbsn vbsp vdd vss

* high-pass from v1 and v2
* 2 pF against 100 kohm gives a 0.8 MHz corner
xcc1 v1 g9 cap_cmim w=36u l=36u
xrbb1 g9 vbsn vss rppd w=0.5u l=190u
xcc2 v2 g10 cap_cmim w=36u l=36u
xrbb2 g10 vbsp vss rppd w=0.5u l=190u

* complementary source follower
* about the stack current, so alpha is near 0.45 against the right half's input at every
* corner; at ss_cold the gate biases reach the rails and the current falls to about half
xm9 vdd g9 inb vss sg13_lv_nmos w=45u l=0.3u ng=5
* own well on inb: no body effect
xm10 vss g10 inb inb sg13_lv_pmos w=75u l=0.18u ng=8

.ends tia_hpbuf
