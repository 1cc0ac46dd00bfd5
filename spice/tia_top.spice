* tia_top: the five blocks wired as one receive lane
.subckt tia_top in outp outn monp monn iref t0 t1 t2 t3 vdd vss
xcore in inb von vop v1 v2 v5 v6 vbn vbp vnw vdd vss tia_core
xhp v1 v2 inb vbsn vbsp vdd vss tia_hpbuf
xbias iref t0 t1 t2 t3 vbn vbp vbsn vbsp v1 v2 v5 v6 vbtail vbmon vbota vbped vnw vdd vss tia_bias
xdcr vop von in vbota vbped vdd vss tia_dcr
xout vop von outp outn monp monn vdd vbtail vbmon vdd vss tia_outbuf

* n-well of the follower's M10, which sits on inb; the extraction leaves it out
cwell inb vss 19f
.ends tia_top
