* ==============================================================================
* rsil_tap.spice          test cell, rsil resistor with a tap
* ==============================================================================

.subckt rsil_tap A M B VSS
xr1   A     M     VSS   rsil w=2u l=10u b=0
xr2   M     B     VSS   rsil w=2u l=10u b=0
.ends
