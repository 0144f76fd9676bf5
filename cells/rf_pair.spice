* ==============================================================================
* rf_pair.spice          feedback resistors R_F of both halves
* ==============================================================================

.subckt rf_pair YP YN XP XN VSS
xrfp  YP    XP    VSS   rppd w=8u l=10.29u b=0
xrfn  YN    XN    VSS   rppd w=8u l=10.29u b=0
.ends
