* ==============================================================================
* clamp_order_b.sp          clamp measurement, EN rising over VREF
* ==============================================================================
.param ep_level = 1.0
.param ep_swing = 0
.param en_level = 1.7
.param en_swing = 0.15
.include clamp_holder.inc
.end
