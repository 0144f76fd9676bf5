* ==============================================================================
* npn_quad.spice          test cell, switching quad at Nx 2
* ==============================================================================

.subckt npn_quad OUTP OUTN LOP LON EP EN VSS

* pair on EP
xq1 OUTP LOP EP VSS npn13G2 Nx=2 le=0.9u we=0.07u
xq2 OUTN LON EP VSS npn13G2 Nx=2 le=0.9u we=0.07u

* pair on EN
xq3 OUTP LON EN VSS npn13G2 Nx=2 le=0.9u we=0.07u
xq4 OUTN LOP EN VSS npn13G2 Nx=2 le=0.9u we=0.07u

* end dummies
xd1 VSS VSS VSS VSS npn13G2 Nx=2 le=0.9u we=0.07u
xd2 VSS VSS VSS VSS npn13G2 Nx=2 le=0.9u we=0.07u

.ends
