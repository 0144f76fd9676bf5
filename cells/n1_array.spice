* ==============================================================================
* n1_array.spice          N1 and N1C of both halves
* ==============================================================================

.subckt n1_array XP XN YP YN CAS VSS

* ------------------------------------------------------------------------------
* Shunt-feedback stages
* ------------------------------------------------------------------------------
xn1p  N1DP  XP    VSS   VSS   sg13_hv_nmos w=390u l=0.45u ng=39
xn1cp YP    CAS   N1DP  VSS   sg13_hv_nmos w=150u l=0.45u ng=15
xn1n  N1DN  XN    VSS   VSS   sg13_hv_nmos w=390u l=0.45u ng=39
xn1cn YN    CAS   N1DN  VSS   sg13_hv_nmos w=150u l=0.45u ng=15

* ------------------------------------------------------------------------------
* End dummies
* ------------------------------------------------------------------------------
* Each strip's two rows end in a dummy on each side. N1C's odd count of
* fingers leaves Y on one outer strip, so one dummy of each half is shorted
* to Y and the other three to N1's drain.
xdp   N1DP  VSS   N1DP  VSS   sg13_hv_nmos w=30u  l=0.45u ng=3
xdpy  YP    VSS   YP    VSS   sg13_hv_nmos w=10u  l=0.45u ng=1
xdn   N1DN  VSS   N1DN  VSS   sg13_hv_nmos w=30u  l=0.45u ng=3
xdny  YN    VSS   YN    VSS   sg13_hv_nmos w=10u  l=0.45u ng=1
.ends
