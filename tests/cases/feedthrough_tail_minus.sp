* ==============================================================================
* feedthrough_tail_minus.sp          feedthrough bench, N tail 90 uA higher
* ==============================================================================
.param vdd         = 3.3
.param tail_offset = -90u
.include tail_mixer.inc
.include ../../benches/feedthrough.sp
.end
