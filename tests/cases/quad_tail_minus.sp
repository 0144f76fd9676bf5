* ==============================================================================
* quad_tail_minus.sp          ideal quad, EN tail 27 uA above EP
* ==============================================================================
.param vdd = 3.3
.include ideal_quad.inc
.include ../../benches/quad_leak.sp
.param imbalance = -27u
.end
