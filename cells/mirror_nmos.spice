* ==============================================================================
* mirror_nmos.spice          test cell, NMOS mirror 1:4 with dummies
* ==============================================================================

.subckt mirror_nmos IN OUT VSS
xa    IN    IN    VSS   VSS   sg13_hv_nmos w=10u l=1u ng=2
xb    OUT   IN    VSS   VSS   sg13_hv_nmos w=40u l=1u ng=8

* end dummies, shorted to the source
xd1   VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u  l=1u ng=1
xd2   VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u  l=1u ng=1
.ends
