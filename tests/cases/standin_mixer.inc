* ==============================================================================
* standin_mixer.inc          mixer stand-in with forced npn13G2 nodes
* ==============================================================================

* Every device that the op and lo_drive benches read sits at its instance
* path. Ideal sources force the npn13G2 nodes to the levels that the case
* sets as parameters, the quad bases swing by swing per side at 5 GHz, and
* VDD feeds only a 330 ohm resistor. Every MOS device is off.
.subckt mixer BBP BBN LOP LON RFP RFN VDD VSS
xgm   VDD   VSS   standin_gm
xqd   RFP   RFN   QP    QN    EP    EN    VSS   standin_quad
xlo   QP    QN    VDD   VSS   standin_lo
xbs   VDD   VSS   standin_bias
vep   EP    VSS   {e_p}
ven   EN    VSS   {e_n}
vcp   RFP   VSS   {c_p}
vcn   RFN   VSS   {c_n}
vqp   QP    VSS   sin({b_p} {swing}  5g)
vqn   QN    VSS   sin({b_n} {-swing} 5g)
vbp   BBP   VSS   0.8
vbn   BBN   VSS   0.8
rsup  VDD   VSS   330
.ends mixer

.include standin_parts.inc
