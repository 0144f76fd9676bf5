* ==============================================================================
* n2_array.spice          N2 tails of both halves with their R_S
* ==============================================================================

.subckt n2_array EP EN XP XN NB VSS

* ------------------------------------------------------------------------------
* N2 units
* ------------------------------------------------------------------------------
* Sixteen units of 24 fingers for each half. The kit draws the length
* deviation of each instance on its own, and one instance of all 384
* fingers gave the tails 94 uA of sigma from N2 alone.

xna1  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna2  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna3  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna4  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna5  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna6  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna7  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna8  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna9  EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna10 EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna11 EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna12 EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna13 EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna14 EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna15 EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xna16 EP    XP    SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24

xnb1  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb2  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb3  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb4  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb5  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb6  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb7  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb8  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb9  EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb10 EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb11 EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb12 EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb13 EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb14 EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb15 EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xnb16 EN    XN    SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24

* End dummies of the strips, shorted to the source beside them, 24 fingers
* for each half
xda   SP    VSS   SP    VSS   sg13_hv_nmos w=240u l=0.45u ng=24
xdb   SN    VSS   SN    VSS   sg13_hv_nmos w=240u l=0.45u ng=24

* ------------------------------------------------------------------------------
* R_S
* ------------------------------------------------------------------------------
* Each half returns to NB through eight segments of 10 um in parallel

xra1  SP    NB    VSS   rppd w=10u l=4.65u b=0
xra2  SP    NB    VSS   rppd w=10u l=4.65u b=0
xra3  SP    NB    VSS   rppd w=10u l=4.65u b=0
xra4  SP    NB    VSS   rppd w=10u l=4.65u b=0
xra5  SP    NB    VSS   rppd w=10u l=4.65u b=0
xra6  SP    NB    VSS   rppd w=10u l=4.65u b=0
xra7  SP    NB    VSS   rppd w=10u l=4.65u b=0
xra8  SP    NB    VSS   rppd w=10u l=4.65u b=0

xrb1  SN    NB    VSS   rppd w=10u l=4.65u b=0
xrb2  SN    NB    VSS   rppd w=10u l=4.65u b=0
xrb3  SN    NB    VSS   rppd w=10u l=4.65u b=0
xrb4  SN    NB    VSS   rppd w=10u l=4.65u b=0
xrb5  SN    NB    VSS   rppd w=10u l=4.65u b=0
xrb6  SN    NB    VSS   rppd w=10u l=4.65u b=0
xrb7  SN    NB    VSS   rppd w=10u l=4.65u b=0
xrb8  SN    NB    VSS   rppd w=10u l=4.65u b=0
.ends n2_array
