* ==============================================================================
* cap_pair.spice          test cell, interleaved LO coupling capacitors
* ==============================================================================

.subckt cap_pair LOP LON BP BN
xa1   LOP   BP    cap_cmim w=25u l=25u
xa2   LOP   BP    cap_cmim w=25u l=25u
xb1   LON   BN    cap_cmim w=25u l=25u
xb2   LON   BN    cap_cmim w=25u l=25u
.ends
