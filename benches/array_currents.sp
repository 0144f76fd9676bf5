* ==============================================================================
* array_currents.sp          drain currents of the N2-like array
* ==============================================================================

.param gate  = 1.0
.param drain = 1.5
.param swing = 0.1

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
* Both halves sit at one bias, and the transient swings their gates apart
* at 100 MHz as a baseband input would.
xarray ep    en    xp    xn    0     0     0     array_nmos
vep    ep    0     {drain}
ven    en    0     {drain}
vxp    xp    0     dc {gate} sin({gate} {swing}  100meg)
vxn    xn    0     dc {gate} sin({gate} {-swing} 100meg)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
op
let dc_p = -i(vep) * 1e3
let dc_n = -i(ven) * 1e3
echo "array_dc_p_ma = $&dc_p"
let dc_diff = (dc_p - dc_n) * 1e3
echo "array_dc_n_ma = $&dc_n"
echo "array_dc_diff_ua = $&dc_diff"
tran 2p 10n
meas tran peak_p max i(vep)
meas tran low_p  min i(vep)
let swing_p = (peak_p - low_p) / 2 * 1e3
echo "array_swing_p_ma = $&swing_p"
let points = length(time)
echo "array_points = $&points"
.endc
.end
