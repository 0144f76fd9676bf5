* ==============================================================================
* rhigh_filter.spice          test cell, rhigh filter resistor in four segments
* ==============================================================================

.subckt rhigh_filter LS LSF VSS
xr1   LS    F1    VSS   rhigh w=0.5u l=9.2u b=0
xr2   F1    F2    VSS   rhigh w=0.5u l=9.2u b=0
xr3   F2    F3    VSS   rhigh w=0.5u l=9.2u b=0
xr4   F3    LSF   VSS   rhigh w=0.5u l=9.2u b=0
.ends
