* ==============================================================================
* shift_array.spice          level-shift sources and the level-shift loop
* ==============================================================================

.subckt shift_array LSP LSN SHIFT LSPF LSNF GREF TAIL VDD VSS

* ------------------------------------------------------------------------------
* Shift sources
* ------------------------------------------------------------------------------
xishp LSP   SHIFT VDD   VDD   sg13_hv_pmos w=80u  l=4u ng=4
xishn LSN   SHIFT VDD   VDD   sg13_hv_pmos w=80u  l=4u ng=4
xds   VDD   VDD   VDD   VDD   sg13_hv_pmos w=80u  l=4u ng=4

* ------------------------------------------------------------------------------
* Level-shift loop
* ------------------------------------------------------------------------------
* The pair compares the filtered P3 gates with the replica's gate GREF, and
* the mirror turns its output into the shift current's gate drive.
xea1  D1    LSPF  TAIL  VSS   sg13_hv_nmos w=10u  l=1u ng=1
xea2  D1    LSNF  TAIL  VSS   sg13_hv_nmos w=10u  l=1u ng=1
xea3  SHIFT GREF  TAIL  VSS   sg13_hv_nmos w=20u  l=1u ng=2
xea4  D1    D1    VDD   VDD   sg13_hv_pmos w=10u  l=1u ng=1
xea5  SHIFT D1    VDD   VDD   sg13_hv_pmos w=10u  l=1u ng=1

* ------------------------------------------------------------------------------
* End dummies
* ------------------------------------------------------------------------------
* The single fingers of the mirror and the pair leave drains on the rows'
* ends, where the dummies take D1 and SHIFT.
xdp   D1    VSS   D1    VSS   sg13_hv_nmos w=20u  l=1u ng=2
xdm1  D1    VDD   D1    VDD   sg13_hv_pmos w=10u  l=1u ng=1
xdm2  SHIFT VDD   SHIFT VDD   sg13_hv_pmos w=10u  l=1u ng=1
.ends
