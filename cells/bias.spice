* ==============================================================================
* bias.spice          supply-independent reference and output mirrors
* ==============================================================================

.subckt bias IBN IBP ITAIL IBASE VDD VSS

* ------------------------------------------------------------------------------
* Reference core
* ------------------------------------------------------------------------------
* A constant-gm core with rppd. Its pair runs near weak inversion, where the
* current approaches a PTAT voltage over R, and rppd's low temperature
* coefficient then holds it within 9 % across the corners.
xpa   VN    VP    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xpb   VP    VP    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xna   VN    VN    VSS   VSS   sg13_hv_nmos w=40u  l=1u  ng=4
xnb   VP    VN    RS    VSS   sg13_hv_nmos w=320u l=1u  ng=32
xrr   RS    VSS   VSS   rppd w=1u l=14.1u b=0

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With the core off, the weak pull-up holds ST high and the injector drives
* current from VP into VN. Once VN rises, the sense device pulls ST low.
xsu   ST    VSS   VDD   VDD   sg13_hv_pmos w=1u   l=50u ng=1
xss   ST    VN    VSS   VSS   sg13_hv_nmos w=40u  l=1u  ng=4
xsi   VP    ST    VN    VSS   sg13_hv_nmos w=2u   l=1u  ng=1

* ------------------------------------------------------------------------------
* PMOS outputs
* ------------------------------------------------------------------------------
xpo1  IBN   VP    VDD   VDD   sg13_hv_pmos w=20u  l=4u  ng=2
xpo2  ITAIL VP    VDD   VDD   sg13_hv_pmos w=20u  l=4u  ng=2
xpo3  ND    VP    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xpd1  VDD   VDD   VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xpd2  VDD   VDD   VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1

* ------------------------------------------------------------------------------
* NMOS outputs
* ------------------------------------------------------------------------------
xno0  ND    ND    VSS   VSS   sg13_hv_nmos w=5u   l=2u  ng=1
xno1  IBP   ND    VSS   VSS   sg13_hv_nmos w=10u  l=2u  ng=2
xno2  IBASE ND    VSS   VSS   sg13_hv_nmos w=40u  l=2u  ng=8
xnd1  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u   l=2u  ng=1
xnd2  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u   l=2u  ng=1
.ends bias
