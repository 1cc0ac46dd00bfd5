tia op: operating points of the core, the follower and the output pair at zero photocurrent
* on the schematic: the extraction adds only capacitance, so the drawn cells' DC point is this one
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

op
let istack_left = 1e6*@n.xtia.xcore.xm1.nsg13_lv_nmos[ids]
let istack_right = 1e6*@n.xtia.xcore.xm5.nsg13_lv_nmos[ids]
let g_left = 1e3*@n.xtia.xcore.xm1.nsg13_lv_nmos[gm] + 1e3*@n.xtia.xcore.xm2.nsg13_lv_pmos[gm]
let g_right = 1e3*@n.xtia.xcore.xm5.nsg13_lv_nmos[gm] + 1e3*@n.xtia.xcore.xm6.nsg13_lv_pmos[gm]
let pair_vov = @n.xtia.xout.xm1.nsg13_lv_nmos[vgs] - @n.xtia.xout.xm1.nsg13_lv_nmos[vth]
let pair_margin = @n.xtia.xout.xm1.nsg13_lv_nmos[vds] - @n.xtia.xout.xm1.nsg13_lv_nmos[vdss]
let tail_margin = @n.xtia.xout.xmt.nsg13_lv_nmos[vds] - @n.xtia.xout.xmt.nsg13_lv_nmos[vdss]
let follower_n_margin = @n.xtia.xhp.xm9.nsg13_lv_nmos[vds] - @n.xtia.xhp.xm9.nsg13_lv_nmos[vdss]
let follower_p_margin = abs(@n.xtia.xhp.xm10.nsg13_lv_pmos[vds]) - abs(@n.xtia.xhp.xm10.nsg13_lv_pmos[vdss])
let bias_n_headroom = vdd - v(xtia.vbsn)
let bias_p_headroom = v(xtia.vbsp)
let follower_current = 1e6*@n.xtia.xhp.xm9.nsg13_lv_nmos[ids]
let cascode_current = 1e6*@n.xtia.xcore.xm3.nsg13_lv_nmos[ids]

* least vds - vdsat of the input devices and of the cascodes
let m1 = @n.xtia.xcore.xm1.nsg13_lv_nmos[vds] - @n.xtia.xcore.xm1.nsg13_lv_nmos[vdss]
let m2 = abs(@n.xtia.xcore.xm2.nsg13_lv_pmos[vds]) - abs(@n.xtia.xcore.xm2.nsg13_lv_pmos[vdss])
let m5 = @n.xtia.xcore.xm5.nsg13_lv_nmos[vds] - @n.xtia.xcore.xm5.nsg13_lv_nmos[vdss]
let m6 = abs(@n.xtia.xcore.xm6.nsg13_lv_pmos[vds]) - abs(@n.xtia.xcore.xm6.nsg13_lv_pmos[vdss])
let m3 = @n.xtia.xcore.xm3.nsg13_lv_nmos[vds] - @n.xtia.xcore.xm3.nsg13_lv_nmos[vdss]
let m4 = abs(@n.xtia.xcore.xm4.nsg13_lv_pmos[vds]) - abs(@n.xtia.xcore.xm4.nsg13_lv_pmos[vdss])
let m7 = @n.xtia.xcore.xm7.nsg13_lv_nmos[vds] - @n.xtia.xcore.xm7.nsg13_lv_nmos[vdss]
let m8 = abs(@n.xtia.xcore.xm8.nsg13_lv_pmos[vds]) - abs(@n.xtia.xcore.xm8.nsg13_lv_pmos[vdss])
let input_margin = m1
if m2 < input_margin
  let input_margin = m2
end
if m5 < input_margin
  let input_margin = m5
end
if m6 < input_margin
  let input_margin = m6
end
let cascode_margin = m3
if m4 < cascode_margin
  let cascode_margin = m4
end
if m7 < cascode_margin
  let cascode_margin = m7
end
if m8 < cascode_margin
  let cascode_margin = m8
end
let v1_dc = v(xtia.v1)
let v2_margin = vdd - v(xtia.v2)
echo "istack_left_ua = $&istack_left"
echo "istack_right_ua = $&istack_right"
echo "cascode_current_ua = $&cascode_current"
echo "follower_current_ua = $&follower_current"
echo "g_left_ms = $&g_left"
echo "g_right_ms = $&g_right"
echo "input_margin_v = $&input_margin"
echo "cascode_margin_v = $&cascode_margin"
echo "pair_vov_v = $&pair_vov"
echo "pair_margin_v = $&pair_margin"
echo "tail_margin_v = $&tail_margin"
echo "follower_n_margin_v = $&follower_n_margin"
echo "follower_p_margin_v = $&follower_p_margin"
echo "follower_bias_n_headroom_v = $&bias_n_headroom"
echo "follower_bias_p_headroom_v = $&bias_p_headroom"
echo "v1_dc_v = $&v1_dc"
echo "v2_margin_v = $&v2_margin"

.endc
.end
