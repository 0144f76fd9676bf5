* ==============================================================================
* npn_pair.spice          test cell, LO buffer pair at Nx 3
* ==============================================================================

.subckt npn_pair CA CB BA BB E VSS
xqa   CA    BA    E     VSS   npn13G2 Nx=3 le=0.9u we=0.07u
xqb   CB    BB    E     VSS   npn13G2 Nx=3 le=0.9u we=0.07u

* end dummies
xd1   VSS   VSS   VSS   VSS   npn13G2 Nx=3 le=0.9u we=0.07u
xd2   VSS   VSS   VSS   VSS   npn13G2 Nx=3 le=0.9u we=0.07u
.ends
