* ==============================================================================
* mixer_ports.inc          mixer with its baseband, LO and RF ports
* ==============================================================================

* level is the power available per tone from the 100 ohm baseband source, so
* each pin's source carries half of the open-circuit amplitude sqrt(8 x 100 x P).
* The deck sets level, and first and second, the two tones' amplitudes in
* units of one tone of that level. The port floats unless port_cm is set,
* which ties its centre to that level as a DC-coupled 50 ohm source on each
* pin does. The LO is given the same way and reaches the pins through the
* buffer's coupling capacitors only.
* tone_level and lo_level name level and lo_dbm in braces, which signoff
* needs to set them from --at.
.param tone_level = {level}
.param tone       = {sqrt(8 * 100 * 1m * pwr(10, tone_level / 10)) / 2}
.param port_cm    = 0
.param lo_dbm     = -3
.param lo_level   = {lo_dbm}
.param lo_side    = {sqrt(8 * 100 * 1m * pwr(10, lo_level / 10)) / 2}
.param lo         = 5g

* ------------------------------------------------------------------------------
* Supply and mixer
* ------------------------------------------------------------------------------
vdd  vdd  0    {vdd}

xdut bbp bbn lop lon rfp rfn vdd 0 mixer

* ------------------------------------------------------------------------------
* Baseband port
* ------------------------------------------------------------------------------
* The tones start at their peaks from an operating point at zero, so the
* step sources hold each side at zero until the first step. A tone that
* starts at zero charges the level-shift capacitors with its first half
* cycle, which then leaks LO into the window for tens of ns.
vp1  sp   sk   sin(0 {first * tone}   {f1} 0 0 90)
vp2  sq   sp   sin(0 {second * tone}  {f2} 0 0 90)
vkp  sk   cm   pwl(0 {-(first + second) * tone} {step} 0)
vn1  sn   sl   sin(0 {-first * tone}  {f1} 0 0 90)
vn2  so   sn   sin(0 {-second * tone} {f2} 0 0 90)
vkn  sl   cm   pwl(0 {(first + second) * tone}  {step} 0)
rbp  sq   bbp  50
rbn  so   bbn  50
rcm  cm   cmr  {port_cm > 0 ? 1m : 1T}
vcm  cmr  0    {port_cm}

* ------------------------------------------------------------------------------
* LO port and RF load
* ------------------------------------------------------------------------------
vlp  slp  0    sin(0 {lo_side}  {lo})
vln  sln  0    sin(0 {-lo_side} {lo})
rlp  slp  lop  50
rln  sln  lon  50
rrf  rfp  rfn  100

* ------------------------------------------------------------------------------
* Analysis and settings
* ------------------------------------------------------------------------------
* The record starts one step before the window, as linearize extrapolates
* its first sample, and runs one LO period past the window, where the
* post-scripts check that it repeats. The settings are printed for the
* post-scripts, which take their bins and window from them.
.tran {step} {settle + window + 1 / lo - step} {settle - step}

.meas tran tone_level_dbm param = 'tone_level'
.meas tran lo_level_dbm   param = 'lo_level'
.meas tran tone_f1_hz     param = 'f1'
.meas tran tone_f2_hz     param = 'f2'
.meas tran lo_hz          param = 'lo'
.meas tran window_s       param = 'window'
