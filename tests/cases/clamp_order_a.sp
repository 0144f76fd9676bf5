* ==============================================================================
* clamp_order_a.sp          clamp measurement, EP rising over VREF
* ==============================================================================
.param ep_level = 1.7
.param ep_swing = 0.15
.param en_level = 1.0
.param en_swing = 0
.include clamp_holder.inc
.end
