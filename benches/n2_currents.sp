* ==============================================================================
* n2_currents.sp          drain currents of the N2 array
* ==============================================================================

* Gates, drains and NB sit at their rest levels at tt, V_X and the held
* emitters of the gm_op bench and NB of the mixer's op bench, which the
* cell's loops hold there.
.param gate  = 0.839
.param drain = 1.85
.param tail  = 0.011
.param swing = 0.1

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xarray ep    en    xp    xn    nb    0     n2_array
vep    ep    0     {drain}
ven    en    0     {drain}
vxp    xp    0     dc {gate} ac 0.5     sin({gate} {swing}  100meg)
vxn    xn    0     dc {gate} ac 0.5 180 sin({gate} {-swing} 100meg)
vnb    nb    0     {tail}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
op
let dc_p    = -i(vep) * 1e3
let dc_n    = -i(ven) * 1e3
let dc_diff = (dc_p - dc_n) * 1e3
echo "n2_dc_p_ma = $&dc_p"
echo "n2_dc_n_ma = $&dc_n"
echo "n2_dc_diff_ua = $&dc_diff"

* Transconductance of one half at 100 MHz for a differential drive, in
* which the halves' signal currents cancel at NB
ac lin 1 100meg 100meg
let gm = mag(i(vep)) / 0.5 * 1e3
echo "n2_gm_ms = $&gm"

* One period of a 100 MHz swing of 0.1 V on the gates, as a baseband
* input would drive them
tran 10p 10n
meas tran peak_p max i(vep)
meas tran low_p  min i(vep)
let swing_p = (peak_p - low_p) / 2 * 1e3
echo "n2_swing_p_ma = $&swing_p"
.endc
.end
