* ==============================================================================
* gm_match.sp          gm_cell input match, R_in, gate capacitance, Gm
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
* Port and wiring
* ------------------------------------------------------------------------------
vap  sp   cm   dc 0 ac 0.5
van  sn   cm   dc 0 ac 0.5 180
rpp  sp   xp   50
rpn  sn   xn   50
rcm  cm   cmr  {port_cm > 0 ? 1m : 1T}
vcm  cmr  0    {port_cm}
cwp  xp   0    0.25p
cwn  xn   0    0.25p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
op
* N2 is 16 equal units and P3 ten, each on the same nets, so a unit's
* values times its count are the device's.
let n2_units = 16
let p3_units = 10

* N2's gate to source capacitance is bootstrapped by its degeneration
let rs      = (v(xdut.xn2.sp) - v(xdut.nb)) / (@n.xdut.xn2.xna1.nsg13_hv_nmos[ids] * n2_units)
let loop    = 1 + @n.xdut.xn2.xna1.nsg13_hv_nmos[gm] * n2_units * rs
let cgd2    = @n.xdut.xn2.xna1.nsg13_hv_nmos[cgdol] * n2_units
let cgg2    = @n.xdut.xn2.xna1.nsg13_hv_nmos[cgg] * n2_units
let gate_pf = (@n.xdut.xn1.xn1p.nsg13_hv_nmos[cgg] + (cgg2 - cgd2) / loop + cgd2) * 1e12
let n1      = @n.xdut.xn1.xn1p.nsg13_hv_nmos[ids]
let p1      = abs(@n.xdut.xp1.xp1p.nsg13_hv_pmos[ids])
let shift   = abs(@n.xdut.xsh.xishp.nsg13_hv_pmos[ids])
let p3      = abs(@n.xdut.xp3.xpa1.nsg13_hv_pmos[ids]) * p3_units
let rf      = (v(xdut.yp) - v(xp)) / (p1 + shift - n1)
let rs3     = (v(vdd) - v(xdut.xp3.sp)) / p3
echo "gm_vx_v = $&v(xp)"
echo "gm_gate_pf = $&gate_pf"

ac lin 101 0 500meg
let vd      = v(xp) - v(xn)
let id      = (v(sp) - v(xp)) / 50
let z       = vd / id
let s11     = db((z - 100) / (z + 100))
let rin     = real(z) / 2
let gm      = mag((i(ven) - i(vep)) / vd)
meas ac gm_s11_db max s11
meas ac gm_gm_s find gm at=100meg

* Cancelling ratio gm2 / (gm3 (1 + R_F / 50)), with gm2 the XP half's N2
* current over its gate voltage and gm3 its P3 current over node Y of the
* other half, both read through the degeneration resistors
let gm2     = mag((v(xdut.xn2.sp) - v(xdut.nb)) / op1.rs / v(xp))
let gm3     = mag(v(xdut.xp3.sp) / op1.rs3 / v(xdut.yn))
let ratio   = gm2 / (gm3 * (1 + op1.rf / 50))
meas ac gm_ratio find ratio at=100meg
let s11_dc  = s11[0]
let rin_dc  = rin[0]
let gm_dc   = gm[0]
echo "gm_gm_dc_s = $&gm_dc"
echo "gm_s11_dc_db = $&s11_dc"
echo "gm_rin_ohm = $&rin_dc"
.endc
.end
