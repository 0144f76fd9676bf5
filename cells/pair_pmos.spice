* ==============================================================================
* pair_pmos.spice          test cell, PMOS pair in ABBA, body on source
* ==============================================================================

.subckt pair_pmos DA DB GA GB S
xa    DA    GA    S     S     sg13_hv_pmos w=20u l=0.45u ng=4
xb    DB    GB    S     S     sg13_hv_pmos w=20u l=0.45u ng=4

* end dummies, shorted to the source
xd1   S     S     S     S     sg13_hv_pmos w=5u  l=0.45u ng=1
xd2   S     S     S     S     sg13_hv_pmos w=5u  l=0.45u ng=1
.ends
