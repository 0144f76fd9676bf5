* ==============================================================================
* aux_array.spice          I_aux sinks and the input loop's pair
* ==============================================================================

.subckt aux_array XP XN SINK XPF XNF XREF D2 T2 VSS

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
xauxp XP    SINK  VSS   VSS   sg13_hv_nmos w=160u l=1u ng=16
xauxn XN    SINK  VSS   VSS   sg13_hv_nmos w=160u l=1u ng=16
xds   VSS   VSS   VSS   VSS   sg13_hv_nmos w=40u  l=1u ng=4

* ------------------------------------------------------------------------------
* Input loop pair
* ------------------------------------------------------------------------------
* The pair compares the filtered pins with XREF, and its tail T2 carries the
* bodies, as in the schematic of the cell.
xeb1  D2    XPF   T2    T2    sg13_hv_pmos w=10u  l=1u ng=1
xeb2  D2    XNF   T2    T2    sg13_hv_pmos w=10u  l=1u ng=1
xeb3  SINK  XREF  T2    T2    sg13_hv_pmos w=20u  l=1u ng=2
xdt   D2    T2    D2    T2    sg13_hv_pmos w=20u  l=1u ng=2
.ends
