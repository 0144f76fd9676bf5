* ==============================================================================
* quad_balanced.sp          ideal quad, equal tails
* ==============================================================================
.param vdd = 3.3
.include ideal_quad.inc
.include ../../benches/quad_leak.sp
.end
