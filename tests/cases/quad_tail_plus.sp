* ==============================================================================
* quad_tail_plus.sp          ideal quad, EP tail 27 uA above EN
* ==============================================================================
.param vdd = 3.3
.include ideal_quad.inc
.include ../../benches/quad_leak.sp
.param imbalance = 27u
.end
