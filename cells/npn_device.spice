* ==============================================================================
* npn_device.spice          test cell, one npn13G2 Nx 2
* ==============================================================================

.subckt npn_device C B E VSS
xq1 C B E VSS npn13G2 Nx=2 le=0.9u we=0.07u
.ends
