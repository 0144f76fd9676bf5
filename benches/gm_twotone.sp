* ==============================================================================
* gm_twotone.sp          gm_cell two-tone sweep, 100 and 120 MHz
* ==============================================================================

* level is the available power of each tone from the 100 ohm source, so each
* pin's source carries half of the open-circuit amplitude sqrt(8 x 100 x P).
* The port is floating unless port_cm is set, which ties its centre to that
* level as a DC-coupled 50 ohm source on each pin does.
.param level     = -20
.param port_cm   = 0
.param tone      = {sqrt(8 * 100 * 1m * pwr(10, level / 10)) / 2}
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
* Two-tone port and wiring
* ------------------------------------------------------------------------------
vp1  sp   cm   sin(0 {tone}  100meg)
vp2  sq   sp   sin(0 {tone}  120meg)
vn1  sn   cm   sin(0 {-tone} 100meg)
vn2  so   sn   sin(0 {-tone} 120meg)
rpp  sq   xp   50
rpn  so   xn   50
rcm  cm   cmr  {port_cm > 0 ? 1m : 1T}
vcm  cmr  0    {port_cm}
cwp  xp   0    0.25p
cwn  xn   0    0.25p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each level settles for 200 ns and is then recorded for a little over the
* 50 ns window that holds 5 cycles of 100 MHz and 6 of 120 MHz. The level
* shift loop settles slowly after the tones start, and with a shorter settling
* time its drift leaks into the IM3 bins at the low levels.
.control
set wr_singlescale
set wr_vecnames
foreach level 40 35 30 25 20 15 10
    alterparam level = -$level
    reset
    tran 10p 250.5n 200n
    let iout = i(ven) - i(vep)
    let vin  = v(xp) - v(xn)
    linearize iout vin
    wrdata tones_m{$level}.dat iout vin
end

* Headroom over the design-level window: the smallest quad tail, and the
* smallest Vds - Vdsat of each device, with PMOS values taken as magnitudes
* Devices are named by their instance path, with the dot after an array
* cell as an underscore so that each name prints as one figure.
set top_nmos   = ( xnr xnc xnrp xeat xn1r xeb4 xeb5 )
set n1_nmos    = ( xn1p xn1cp xn1n xn1cn )
set p1_pmos    = ( xp1p xp1n xpr xpc xpi xebt )
set aux_nmos   = ( xauxp xauxn )
set aux_pmos   = ( xeb1 xeb2 xeb3 )
set shift_nmos = ( xea1 xea2 xea3 )
set shift_pmos = ( xea4 xea5 xishp xishn )
set n2_nmos    = ( xna1 xnb1 )
set p3_pmos    = ( xpa1 xpb1 xpr )
save i(vep) i(ven)
foreach device $top_nmos
    save @n.xdut.{$device}.nsg13_hv_nmos[vds] @n.xdut.{$device}.nsg13_hv_nmos[vdss]
end
foreach device $n1_nmos
    save @n.xdut.xn1.{$device}.nsg13_hv_nmos[vds] @n.xdut.xn1.{$device}.nsg13_hv_nmos[vdss]
end
foreach device $p1_pmos
    save @n.xdut.xp1.{$device}.nsg13_hv_pmos[vds] @n.xdut.xp1.{$device}.nsg13_hv_pmos[vdss]
end
foreach device $aux_nmos
    save @n.xdut.xaux.{$device}.nsg13_hv_nmos[vds] @n.xdut.xaux.{$device}.nsg13_hv_nmos[vdss]
end
foreach device $aux_pmos
    save @n.xdut.xaux.{$device}.nsg13_hv_pmos[vds] @n.xdut.xaux.{$device}.nsg13_hv_pmos[vdss]
end
foreach device $shift_nmos
    save @n.xdut.xsh.{$device}.nsg13_hv_nmos[vds] @n.xdut.xsh.{$device}.nsg13_hv_nmos[vdss]
end
foreach device $shift_pmos
    save @n.xdut.xsh.{$device}.nsg13_hv_pmos[vds] @n.xdut.xsh.{$device}.nsg13_hv_pmos[vdss]
end
foreach device $n2_nmos
    save @n.xdut.xn2.{$device}.nsg13_hv_nmos[vds] @n.xdut.xn2.{$device}.nsg13_hv_nmos[vdss]
end
foreach device $p3_pmos
    save @n.xdut.xp3.{$device}.nsg13_hv_pmos[vds] @n.xdut.xp3.{$device}.nsg13_hv_pmos[vdss]
end
alterparam level = -20
reset
tran 10p 250n 200n

let tail  = vecmin(-i(vep)) * 1e3
let other = vecmin(-i(ven)) * 1e3
if other < tail
    let tail = other
end
echo "gm_tail_min_ma = $&tail"

let smallest = 10
foreach device $top_nmos
    let margin = vecmin(@n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss])
    echo "gm_window_margin_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $n1_nmos
    let margin = vecmin(@n.xdut.xn1.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xn1.{$device}.nsg13_hv_nmos[vdss])
    echo "gm_window_margin_xn1_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $p1_pmos
    let margin = vecmin(abs(@n.xdut.xp1.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xp1.{$device}.nsg13_hv_pmos[vdss]))
    echo "gm_window_margin_xp1_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $aux_nmos
    let margin = vecmin(@n.xdut.xaux.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xaux.{$device}.nsg13_hv_nmos[vdss])
    echo "gm_window_margin_xaux_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $aux_pmos
    let margin = vecmin(abs(@n.xdut.xaux.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xaux.{$device}.nsg13_hv_pmos[vdss]))
    echo "gm_window_margin_xaux_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $shift_nmos
    let margin = vecmin(@n.xdut.xsh.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xsh.{$device}.nsg13_hv_nmos[vdss])
    echo "gm_window_margin_xsh_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $shift_pmos
    let margin = vecmin(abs(@n.xdut.xsh.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsh.{$device}.nsg13_hv_pmos[vdss]))
    echo "gm_window_margin_xsh_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $n2_nmos
    let margin = vecmin(@n.xdut.xn2.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xn2.{$device}.nsg13_hv_nmos[vdss])
    echo "gm_window_margin_xn2_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
foreach device $p3_pmos
    let margin = vecmin(abs(@n.xdut.xp3.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xp3.{$device}.nsg13_hv_pmos[vdss]))
    echo "gm_window_margin_xp3_{$device}_v = $&margin"
    let smallest = min(smallest, margin)
end
echo "gm_window_margin_min_v = $&smallest"
.endc
.end
