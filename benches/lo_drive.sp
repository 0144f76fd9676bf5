* ==============================================================================
* lo_drive.sp          mixer LO buffer drive and npn13G2 window with LO
* ==============================================================================

* The LO is given as power available from a 100 ohm differential source,
* whose sides drive the pins through the buffer's coupling capacitors.
.param lo_dbm    = -3
.param lo_level  = {lo_dbm}
.param lo_side   = {sqrt(8 * 100 * 1m * pwr(10, lo_level / 10)) / 2}

* ------------------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------------------
vdd  vdd  0    {vdd}

xdut bbp bbn lop lon rfp rfn vdd 0 mixer

rbp  bbp  cm   50
rbn  bbn  cm   50
rcm  cm   0    1T
vlp  slp  0    sin(0 {lo_side}  5g)
vln  sln  0    sin(0 {-lo_side} 5g)
rlp  slp  lop  50
rln  sln  lon  50
rrf  rfp  rfn  100

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Ten LO cycles after 4 ns of settling. The coupling capacitors and the base
* bias settle within that time, as their time constant is a few ns.
.control
tran 1p 6n 4n

let drive = v(xdut.qp) - v(xdut.qn)
let side  = (vecmax(drive) - vecmin(drive)) / 4
echo "lo_drive_v = $&side"

let emitter   = mean(v(xdut.ep))
let e_drop    = mean(v(vdd)) - emitter
let lo_mean   = mean(v(xdut.xlo.eb))
let lo_below  = emitter - lo_mean
let supply    = -mean(i(vdd)) * 1e3
echo "v_e_mean = $&emitter"
echo "v_e_below_vdd = $&e_drop"
echo "v_lo_emitter_mean = $&lo_mean"
echo "v_lo_emitter_below_e = $&lo_below"
echo "idd_ma = $&supply"

* Collector-emitter and base-collector voltages over the window
let q1 = v(rfp) - v(xdut.ep)
let q2 = v(rfn) - v(xdut.ep)
let q3 = v(rfp) - v(xdut.en)
let q4 = v(rfn) - v(xdut.en)
let b1 = v(xdut.qn) - v(xdut.xlo.eb)
let b2 = v(xdut.qp) - v(xdut.xlo.eb)
let quad_min = min(min(vecmin(q1), vecmin(q2)), min(vecmin(q3), vecmin(q4)))
let quad_max = max(max(vecmax(q1), vecmax(q2)), max(vecmax(q3), vecmax(q4)))
let lo_min   = min(vecmin(b1), vecmin(b2))
let lo_max   = max(vecmax(b1), vecmax(b2))
let bc1 = v(xdut.qp) - v(rfp)
let bc2 = v(xdut.qn) - v(rfn)
let bc3 = v(xdut.qn) - v(rfp)
let bc4 = v(xdut.qp) - v(rfn)
let bc5 = v(xdut.xlo.bp) - v(xdut.qn)
let bc6 = v(xdut.xlo.bn) - v(xdut.qp)
let vbc_max = max(max(max(vecmax(bc1), vecmax(bc2)), max(vecmax(bc3), vecmax(bc4))), max(vecmax(bc5), vecmax(bc6)))
echo "npn_vce_min_quad_v = $&quad_min"
echo "npn_vce_max_quad_v = $&quad_max"
echo "npn_vce_min_lo_v = $&lo_min"
echo "npn_vce_max_lo_v = $&lo_max"
echo "npn_vbc_max_v = $&vbc_max"
.endc
.end
