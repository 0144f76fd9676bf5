* ==============================================================================
* passives.sp          values of the resistor and capacitor test cells
* ==============================================================================

.param probe = 10u

* ------------------------------------------------------------------------------
* Test cells
* ------------------------------------------------------------------------------
* Each resistor is fed a small current with its other end on ground, so the
* voltage coefficient of the poly stays out of the figure.
xpair   sp    sn    0     0     rppd_pair
ipsp    0     sp    {probe}
ipsn    0     sn    {probe}

xseries top   0     0     rppd_series
ipser   0     top   {probe}

xhigh   ls    0     0     rhigh_filter
iphigh  0     ls    {probe}

xsil    a     m     0     0     rsil_tap
ipsil   0     a     {probe}

* Each capacitor is driven on its top plate with every other pin on ground,
* so its figure holds the wiring to the other pins and the substrate.
xcapa   lopa  0     0     0     cap_pair
vlopa   lopa  0     dc 0  ac 1
xcapb   0     lonb  0     0     cap_pair
vlonb   lonb  0     dc 0  ac 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
op
let r_pair_p   = v(sp)  / @ipsp[dc]
let r_pair_n   = v(sn)  / @ipsn[dc]
let r_series   = v(top) / @ipser[dc]
let r_high     = v(ls)  / @iphigh[dc]
let r_sil      = v(a)   / @ipsil[dc]
let r_tap      = v(m)   / @ipsil[dc]
echo "rppd_pair_sp_ohm = $&r_pair_p"
echo "rppd_pair_sn_ohm = $&r_pair_n"
echo "rppd_series_ohm = $&r_series"
echo "rhigh_filter_ohm = $&r_high"
echo "rsil_tap_ohm = $&r_sil"
echo "rsil_tap_m_ohm = $&r_tap"
ac lin 1 100meg 100meg
let c_lop = abs(imag(i(vlopa))) / (2 * pi * 100meg) * 1e12
let c_lon = abs(imag(i(vlonb))) / (2 * pi * 100meg) * 1e12
echo "cap_pair_lop_pf = $&c_lop"
echo "cap_pair_lon_pf = $&c_lon"
.endc
.end
