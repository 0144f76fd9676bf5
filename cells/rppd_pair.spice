* ==============================================================================
* rppd_pair.spice          test cell, interleaved source resistors of the N2 tails
* ==============================================================================

.subckt rppd_pair SP SN NB VSS

* R_S of the P half
xa1   SP    NB    VSS   rppd w=10u l=4.65u b=0
xa2   SP    NB    VSS   rppd w=10u l=4.65u b=0
xa3   SP    NB    VSS   rppd w=10u l=4.65u b=0
xa4   SP    NB    VSS   rppd w=10u l=4.65u b=0
xa5   SP    NB    VSS   rppd w=10u l=4.65u b=0
xa6   SP    NB    VSS   rppd w=10u l=4.65u b=0
xa7   SP    NB    VSS   rppd w=10u l=4.65u b=0
xa8   SP    NB    VSS   rppd w=10u l=4.65u b=0

* R_S of the N half
xb1   SN    NB    VSS   rppd w=10u l=4.65u b=0
xb2   SN    NB    VSS   rppd w=10u l=4.65u b=0
xb3   SN    NB    VSS   rppd w=10u l=4.65u b=0
xb4   SN    NB    VSS   rppd w=10u l=4.65u b=0
xb5   SN    NB    VSS   rppd w=10u l=4.65u b=0
xb6   SN    NB    VSS   rppd w=10u l=4.65u b=0
xb7   SN    NB    VSS   rppd w=10u l=4.65u b=0
xb8   SN    NB    VSS   rppd w=10u l=4.65u b=0
.ends
