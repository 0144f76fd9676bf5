* ==============================================================================
* match.sp          mixer baseband input match
* ==============================================================================

* The port is floating unless port_cm is set, which ties its centre to that
* level as a DC-coupled 50 ohm source on each pin does.
.param port_cm   = 0

* ------------------------------------------------------------------------------
* Supply, LO and RF ports
* ------------------------------------------------------------------------------
vdd  vdd  0    {vdd}

xdut xp xn lop lon rfp rfn vdd 0 mixer

rlp  lop  0    50
rln  lon  0    50
rrf  rfp  rfn  100

* ------------------------------------------------------------------------------
* Baseband port and wiring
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
echo "v_baseband = $&v(xp)"

ac lin 101 0 500meg
let vd      = v(xp) - v(xn)
let id      = (v(sp) - v(xp)) / 50
let z       = vd / id
let s11     = db((z - 100) / (z + 100))
let rin     = real(z) / 2
meas ac s11_db max s11
meas ac s11_500_db find s11 at=500meg
let s11_dc  = s11[0]
let rin_dc  = rin[0]
echo "s11_dc_db = $&s11_dc"
echo "rin_ohm = $&rin_dc"
.endc
.end
