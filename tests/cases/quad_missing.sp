* ==============================================================================
* quad_missing.sp          quad bench with no quad defined
* ==============================================================================
.param vdd = 3.3
.include ../../benches/quad_leak.sp
.end
