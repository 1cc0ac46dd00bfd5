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

* least vds - vdsat of the bias and loop devices at code 8 with 0 and 200 uA, then at codes
* 15 and 0, which turn on every trim step of the left and of the right half
* groups: 1 references, 2 bleeds, 3 trim steps, 4 cascodes, 5 servos, 6 dc loop, 7 replica's
* cascodes, 8 copies of the core's input devices at the trip point (replica and bleed sense)
setplot new
set results = $curplot
let least = vector(8)
let least = least*0 + 1
let body_bias = 0

foreach state 0 1 2 3
  let supply = @vsup[dc]
  if $state = 1
    alter @ipd[dc] = 2e-4
  else
    alter @ipd[dc] = 0
  end
  if $state = 2
    alter @vb0[dc] = $&supply
    alter @vb1[dc] = $&supply
    alter @vb2[dc] = $&supply
  end
  if $state = 3
    alter @vb0[dc] = 0
    alter @vb1[dc] = 0
    alter @vb2[dc] = 0
    alter @vb3[dc] = 0
  end
  op
  if $state = 0
    let {$results}.body_bias = v(vdd) - v(xtia.vnw)
  end

  * the n-well bias's sink and clamp (xfbu, xfbd, xfbm, xfbl) are a rectifier: they leave
  * saturation by design wherever vnw sits on vdd, so only its reference xfbt is listed
  foreach group 1 2 3 4 5 6 7 8
    if $group = 1
      set pmos = ( xbias.xmpb xbias.xmtp xbias.xmfn xbias.xmxp xbias.xmfs xbias.xdpl xbias.xpnl xbias.xmcg xbias.xmpr xbias.xmt1 xbias.xmm1 xbias.xmo1 xbias.xmpe xbias.xmfq xbias.xfbt )
      set nmos = ( xbias.xmtn xbias.xmnb xbias.xmxn xbias.xmfp xbias.xdnl xbias.xmir xbias.xmp0 xbias.xmtd xbias.xmmd xbias.xmod xbias.xmpd xbias.xmfv )
    end
    if $group = 2
      set pmos = ( xbias.xmi0 xbias.xm5n )
      set nmos = ( xbias.xmo0 xbias.xm5p )
    end
    if $group = 3
      if $state < 2
        set pmos = ( xbias.xmia3 xbias.xmra0 xbias.xmra1 xbias.xmra2 )
        set nmos = ( xbias.xmob3 xbias.xmrb0 xbias.xmrb1 xbias.xmrb2 )
      end
      if $state = 2
        set pmos = ( xbias.xmia0 xbias.xmia1 xbias.xmia2 xbias.xmia3 )
        set nmos = ( xbias.xmob0 xbias.xmob1 xbias.xmob2 xbias.xmob3 )
      end
      if $state = 3
        set pmos = ( xbias.xmra0 xbias.xmra1 xbias.xmra2 xbias.xmra3 )
        set nmos = ( xbias.xmrb0 xbias.xmrb1 xbias.xmrb2 xbias.xmrb3 )
      end
    end
    if $group = 4
      set pmos = ( xbias.xca1 xbias.xca5 xbias.xm4r )
      set nmos = ( xbias.xco1 xbias.xco5 xbias.xcnl xbias.xm3r )
    end
    if $group = 5
      set pmos = ( xbias.xsv3 xbias.xsv4 xbias.xsaf xbias.xpv3 xbias.xpv4 xbias.xm10s xbias.xm10r )
      set nmos = ( xbias.xsv1 xbias.xsv2 xbias.xsv5 xbias.xpv1 xbias.xpv2 xbias.xpv5 xbias.xpvf xbias.xm9r )
    end
    if $group = 6
      set pmos = ( xdcr.xm3 xdcr.xm4 xdcr.xmp )
      set nmos = ( xdcr.xm1 xdcr.xm2 xdcr.xm5 xdcr.xms )
    end
    if $group = 7
      set pmos = ( xbias.xmr8 )
      set nmos = ( xbias.xmr7 )
    end
    if $group = 8
      set pmos = ( xbias.xmr6 )
      set nmos = ( xbias.xmr5 xbias.xsnl xbias.xsnls xbias.xsnlt )
    end

    * the steps listed are those whose switches the state closes
    foreach device $pmos
      let margin = abs(@n.xtia.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xtia.{$device}.nsg13_lv_pmos[vdss])
      let previous = {$results}.least[$group - 1]
      if margin < previous
        let {$results}.least[$group - 1] = margin
        echo "least so far in group $group: $device at state $state"
      end
    end
    foreach device $nmos
      let margin = @n.xtia.{$device}.nsg13_lv_nmos[vds] - @n.xtia.{$device}.nsg13_lv_nmos[vdss]
      let previous = {$results}.least[$group - 1]
      if margin < previous
        let {$results}.least[$group - 1] = margin
        echo "least so far in group $group: $device at state $state"
      end
    end
  end
end

setplot $results
let reference = least[0]
let bleed = least[1]
let steps = least[2]
let cascode = least[3]
let servo = least[4]
let loop = least[5]
let replica = least[6]
let replica_input = least[7]
echo "bias_reference_margin_v = $&reference"
echo "bias_bleed_margin_v = $&bleed"
echo "bias_step_margin_v = $&steps"
echo "bias_cascode_margin_v = $&cascode"
echo "bias_servo_margin_v = $&servo"
echo "loop_margin_v = $&loop"
echo "replica_margin_v = $&replica"
echo "replica_input_margin_v = $&replica_input"
echo "body_bias_v = $&body_bias"

.endc
.end
