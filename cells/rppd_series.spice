* ==============================================================================
* rppd_series.spice          test cell, ten rppd segments as the P3 replica
* ==============================================================================

.subckt rppd_series VDD P3R VSS
xr1   VDD   R1    VSS   rppd w=16u l=5.96u b=0
xr2   R1    R2    VSS   rppd w=16u l=5.96u b=0
xr3   R2    R3    VSS   rppd w=16u l=5.96u b=0
xr4   R3    R4    VSS   rppd w=16u l=5.96u b=0
xr5   R4    R5    VSS   rppd w=16u l=5.96u b=0
xr6   R5    R6    VSS   rppd w=16u l=5.96u b=0
xr7   R6    R7    VSS   rppd w=16u l=5.96u b=0
xr8   R7    R8    VSS   rppd w=16u l=5.96u b=0
xr9   R8    R9    VSS   rppd w=16u l=5.96u b=0
xr10  R9    P3R   VSS   rppd w=16u l=5.96u b=0
.ends
