* ==============================================================================
* startup.sp          mixer reference start-up on a supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply ramp and ports
* ------------------------------------------------------------------------------
* The operating point takes the DC value, and the transient starts from
* 0 V and ramps to the corner's supply in 1 us.
vdd  vdd  0    dc {vdd} pwl(0 0 1u {vdd})

xdut bbp bbn lop lon rfp rfn vdd 0 mixer

rbp  bbp  cm   50
rbn  bbn  cm   50
rcm  cm   0    1T
rlp  lop  0    50
rln  lon  0    50
rrf  rfp  rfn  100

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The reference currents are those of the PTAT and CTAT cores' diodes.
* startup.dat holds each over time beside its operating-point value, with
* the supply and its current.
.control
op
let reference      = @n.xdut.xbs.xna.nsg13_hv_nmos[ids] * 1e6
let ctat_reference = @n.xdut.xbs.xca.nsg13_hv_nmos[ids] * 1e6
echo "startup_op_ua = $&reference"

* The quad saturates while the supply rises, and the 0.5 ns step limit keeps
* the run from stalling there at slow_hot.
save vdd i(vdd) @n.xdut.xbs.xna.nsg13_hv_nmos[ids] @n.xdut.xbs.xca.nsg13_hv_nmos[ids]
tran 2n 3u 0 0.5n
let core      = @n.xdut.xbs.xna.nsg13_hv_nmos[ids] * 1e6
let held      = core * 0 + op1.reference
let ctat      = @n.xdut.xbs.xca.nsg13_hv_nmos[ids] * 1e6
let ctat_held = ctat * 0 + op1.ctat_reference
let supply    = v(vdd)
let idd       = -i(vdd) * 1e3
set wr_singlescale
set wr_vecnames
wrdata startup.dat core held ctat ctat_held supply idd
.endc
.end
