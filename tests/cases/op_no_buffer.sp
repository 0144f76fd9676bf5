* ==============================================================================
* op_no_buffer.sp          stand-in mixer without its LO buffer
* ==============================================================================
.param vdd    = 3.3
.param e_p    = 1.6
.param e_n    = 1.7
.param c_p    = 2.8
.param c_n    = 2.85
.param b_p    = 2.5
.param b_n    = 2.45
.param lo_e   = 1.4
.param lo_bp  = 2.25
.param lo_bn  = 2.2
.param swing  = 0

.subckt mixer BBP BBN LOP LON RFP RFN VDD VSS
xgm   VDD   VSS   standin_gm
xqd   RFP   RFN   QP    QN    EP    EN    VSS   standin_quad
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
.include ../../benches/op.sp
.end
