* ==============================================================================
* reduce_schematic.spice          schematic of the reduction cases
* ==============================================================================

.subckt unit D G S B
xm    D     G     N1    B     sg13_hv_nmos w=1u l=0.45u ng=1
xr    N1    S     B     rppd w=1u l=2u b=0
.ends

.subckt pair D1 D2 G S VSS
xa1   D1    G     S     VSS   sg13_hv_nmos w=2u l=0.45u ng=2
xa2   D1    G     S     VSS   sg13_hv_nmos w=2u l=0.45u ng=2
xl    D1    G     S     VSS   sg13_hv_nmos w=1u l=0.9u  ng=1
xb    D2    G     S     VSS   sg13_hv_nmos w=1u l=0.45u ng=1
xu    D2    G     S     VSS   unit
.ends
