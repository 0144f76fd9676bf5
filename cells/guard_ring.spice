* ==============================================================================
* guard_ring.spice          test cell, MOS devices in both ring types
* ==============================================================================

.subckt guard_ring D G S VSS DP GP SP VDD
xmn1 D  G  S  VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmp1 DP GP SP VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends
