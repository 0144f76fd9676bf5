* ==============================================================================
* op_order_b.sp            stand-in mixer, quad and buffer levels, swapped order
* ==============================================================================
.param vdd    = 3.3
.param e_p    = 1.7
.param e_n    = 1.6
.param c_p    = 2.85
.param c_n    = 2.8
.param b_p    = 2.45
.param b_n    = 2.5
.param lo_e   = 1.4
.param lo_bp  = 2.2
.param lo_bn  = 2.25
.param swing  = 0
.include standin_mixer.inc
.include ../../benches/op.sp
.end
