* ==============================================================================
* gm_op.sp          gm_cell operating point, branches and headroom
* ==============================================================================

* The port is floating unless port_cm is set, which ties its centre to that
* level as a DC-coupled 50 ohm source on each pin does.
.param port_cm   = 0
.param emitter   = 1.45
.param bias      = 50u

* ------------------------------------------------------------------------------
* Supply, bias and held emitters
* ------------------------------------------------------------------------------
vdd  vdd  0    {vdd}
vep  ep   0    {vdd - emitter}
ven  en   0    {vdd - emitter}
ibn  vdd  ibn  {bias}
ibp  ibp  0    {bias}

xdut xp xn ep en ibn ibp vdd 0 gm_cell

* ------------------------------------------------------------------------------
* Port
* ------------------------------------------------------------------------------
vap  sp   cm   dc 0
van  sn   cm   dc 0
rpp  sp   xp   50
rpn  sn   xn   50
rcm  cm   cmr  {port_cm > 0 ? 1m : 1T}
vcm  cmr  0    {port_cm}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Branch currents are those of the XP half, and the supply current counts
* the IBN pin's 50 uA, which the bias cell draws from VDD. The current
* through R_F follows from node Y, which P1 and the shift current feed and
* N1 drains.
.control
op
* N2 is 16 equal units and P3 ten, each on the same nets, so a unit's
* values times its count are the device's.
let n2_units = 16
let p3_units = 10

let n1     = abs(@n.xdut.xn1.xn1p.nsg13_hv_nmos[ids]) * 1e3
let aux    = abs(@n.xdut.xaux.xauxp.nsg13_hv_nmos[ids]) * 1e3
let p1     = abs(@n.xdut.xp1.xp1p.nsg13_hv_pmos[ids]) * 1e3
let p3     = abs(@n.xdut.xp3.xpa1.nsg13_hv_pmos[ids]) * p3_units * 1e3
let shift  = abs(@n.xdut.xsh.xishp.nsg13_hv_pmos[ids]) * 1e3
let n2     = abs(@n.xdut.xn2.xna1.nsg13_hv_nmos[ids]) * n2_units * 1e3
let loop   = abs(@n.xdut.xeat.nsg13_hv_nmos[ids]) * 1e3
let replica= abs(@n.xdut.xnrp.nsg13_hv_nmos[ids]) * 1e3
let rf      = p1 + shift - n1
let tailp   = -i(vep) * 1e3
let tailn   = -i(ven) * 1e3
let idd     = -i(vdd) * 1e3
let total   = idd + tailp + tailn
echo "gm_i_n1_ma = $&n1"
echo "gm_i_rf_ma = $&rf"
echo "gm_i_aux_ma = $&aux"
echo "gm_i_p1_ma = $&p1"
echo "gm_i_p3_ma = $&p3"
echo "gm_i_shift_ma = $&shift"
echo "gm_i_n2_ma = $&n2"
echo "gm_i_loop_ma = $&loop"
echo "gm_i_replica_ma = $&replica"
echo "gm_i_tail_p_ma = $&tailp"
echo "gm_i_tail_n_ma = $&tailn"
echo "gm_idd_ma = $&idd"
echo "gm_idd_tails_ma = $&total"
echo "gm_v_x = $&v(xp)"
echo "gm_v_y = $&v(xdut.yp)"
echo "gm_v_p3_gate = $&v(xdut.lsp)"
echo "gm_v_replica = $&v(xdut.gref)"
echo "gm_v_cascode = $&v(xdut.cas)"
echo "gm_v_shift = $&v(xdut.shift)"

* Small-signal values for the hand check of Gm, with node Y's resistance
* from P1 and the cascoded N1
let gm1     = @n.xdut.xn1.xn1p.nsg13_hv_nmos[gm] * 1e3
let gm2     = @n.xdut.xn2.xna1.nsg13_hv_nmos[gm] * n2_units * 1e3
let gmb2    = @n.xdut.xn2.xna1.nsg13_hv_nmos[gmb] * n2_units * 1e3
let gm3     = @n.xdut.xp3.xpa1.nsg13_hv_pmos[gm] * p3_units * 1e3
let rs      = (v(xdut.xn2.sp) - v(xdut.nb)) / (n2 / 1e3)
let rs3     = (v(vdd) - v(xdut.xp3.sp)) / (p3 / 1e3)
let rfohm   = (v(xdut.yp) - v(xp)) / (rf / 1e3)
let gcas    = @n.xdut.xn1.xn1p.nsg13_hv_nmos[gds] * @n.xdut.xn1.xn1cp.nsg13_hv_nmos[gds] / @n.xdut.xn1.xn1cp.nsg13_hv_nmos[gm]
let zy      = 1 / (gcas + @n.xdut.xp1.xp1p.nsg13_hv_pmos[gds])
let gshift  = @n.xdut.xsh.xishp.nsg13_hv_pmos[gds] * 1e6
let rls     = (v(xdut.lsp) - v(xdut.yp)) / (shift / 1e3)

* Gm at DC by thesis equation 3.24 with P3 in place of N3, each path
* degenerated, and node Y's gain divided down by the level shift
let gm2eff  = gm2 / (1 + (gm2 + gmb2) * rs / 1e3)
let gm3eff  = gm3 / (1 + gm3 * rs3 / 1e3)
let gainy   = (gm1 * rfohm / 1e3 - 1) * zy / (rfohm + zy)
let divider = 1 / (1 + rls * gshift / 1e6)
let gmhand  = gm2eff + gm3eff * gainy * divider
echo "gm_gm1_ms = $&gm1"
echo "gm_gm2_ms = $&gm2"
echo "gm_gmb2_ms = $&gmb2"
echo "gm_gm3_ms = $&gm3"
echo "gm_rs_ohm = $&rs"
echo "gm_rs3_ohm = $&rs3"
echo "gm_rf_ohm = $&rfohm"
echo "gm_zy_ohm = $&zy"
echo "gm_gds_shift_us = $&gshift"
echo "gm_rls_ohm = $&rls"
echo "gm_gm2_eff_ms = $&gm2eff"
echo "gm_gm3_eff_ms = $&gm3eff"
echo "gm_gain_y = $&gainy"
echo "gm_gm_hand_ms = $&gmhand"

set top_nmos   = ( xnr xnc xnrp xeat xn1r xeb4 xeb5 )
set n1_nmos    = ( xn1p xn1cp xn1n xn1cn )
set p1_pmos    = ( xp1p xp1n xpr xpc xpi xebt )
set aux_nmos   = ( xauxp xauxn )
set aux_pmos   = ( xeb1 xeb2 xeb3 )
set shift_nmos = ( xea1 xea2 xea3 )
set shift_pmos = ( xea4 xea5 xishp xishn )
set n2_nmos    = ( xna1 xnb1 )
set p3_pmos    = ( xpa1 xpb1 xpr )
let smallest = 10
foreach device $top_nmos
    let margin = @n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss]
    echo "gm_rest_margin_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $n1_nmos
    let margin = @n.xdut.xn1.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xn1.{$device}.nsg13_hv_nmos[vdss]
    echo "gm_rest_margin_xn1_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $p1_pmos
    let margin = abs(@n.xdut.xp1.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xp1.{$device}.nsg13_hv_pmos[vdss])
    echo "gm_rest_margin_xp1_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $aux_nmos
    let margin = @n.xdut.xaux.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xaux.{$device}.nsg13_hv_nmos[vdss]
    echo "gm_rest_margin_xaux_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $aux_pmos
    let margin = abs(@n.xdut.xaux.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xaux.{$device}.nsg13_hv_pmos[vdss])
    echo "gm_rest_margin_xaux_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $shift_nmos
    let margin = @n.xdut.xsh.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xsh.{$device}.nsg13_hv_nmos[vdss]
    echo "gm_rest_margin_xsh_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $shift_pmos
    let margin = abs(@n.xdut.xsh.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsh.{$device}.nsg13_hv_pmos[vdss])
    echo "gm_rest_margin_xsh_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $n2_nmos
    let margin = @n.xdut.xn2.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xn2.{$device}.nsg13_hv_nmos[vdss]
    echo "gm_rest_margin_xn2_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $p3_pmos
    let margin = abs(@n.xdut.xp3.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xp3.{$device}.nsg13_hv_pmos[vdss])
    echo "gm_rest_margin_xp3_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
echo "gm_rest_margin_min_v = $&smallest"
.endc
.end
