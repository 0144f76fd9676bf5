* ==============================================================================
* array_nmos.spice          test cell, common-centroid array of N2-like units
* ==============================================================================

.subckt array_nmos EP EN XP XN SP SN VSS

* units of the P half
xa1   EP    XP    SP    VSS   sg13_hv_nmos w=40u l=0.45u ng=4
xa2   EP    XP    SP    VSS   sg13_hv_nmos w=40u l=0.45u ng=4
xa3   EP    XP    SP    VSS   sg13_hv_nmos w=40u l=0.45u ng=4
xa4   EP    XP    SP    VSS   sg13_hv_nmos w=40u l=0.45u ng=4

* units of the N half
xb1   EN    XN    SN    VSS   sg13_hv_nmos w=40u l=0.45u ng=4
xb2   EN    XN    SN    VSS   sg13_hv_nmos w=40u l=0.45u ng=4
xb3   EN    XN    SN    VSS   sg13_hv_nmos w=40u l=0.45u ng=4
xb4   EN    XN    SN    VSS   sg13_hv_nmos w=40u l=0.45u ng=4

* end dummies, shorted to the source beside them
xd1   SP    VSS   SP    VSS   sg13_hv_nmos w=10u l=0.45u ng=1
xd2   SP    VSS   SP    VSS   sg13_hv_nmos w=10u l=0.45u ng=1
xd3   SN    VSS   SN    VSS   sg13_hv_nmos w=10u l=0.45u ng=1
xd4   SN    VSS   SN    VSS   sg13_hv_nmos w=10u l=0.45u ng=1
.ends
