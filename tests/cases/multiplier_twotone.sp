* ==============================================================================
* multiplier_twotone.sp          two-tone bench on the behavioural mixer
* ==============================================================================
.param vdd = 3.3
.include multiplier_mixer.inc
.include ../../benches/twotone.sp
.end
