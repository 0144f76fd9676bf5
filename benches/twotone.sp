* ==============================================================================
* twotone.sp          mixer conversion gain, OIP3 and supply, two tones
* ==============================================================================

* level is the power available per tone from the 100 ohm baseband source, so
* each pin's source carries half of the open-circuit amplitude sqrt(8 x 100 x P).
* The port floats unless port_cm is set, which ties its centre to that level
* as a DC-coupled 50 ohm source on each pin does. The LO is given the same way
* and reaches the pins through the buffer's coupling capacitors only.
* tone_level and lo_level name level and lo_dbm in braces, which signoff
* needs to set them from --at.
.param level      = -20
.param tone_level = {level}
.param tone       = {sqrt(8 * 100 * 1m * pwr(10, tone_level / 10)) / 2}
.param port_cm    = 0
.param lo_dbm     = -3
.param lo_level   = {lo_dbm}
.param lo_side    = {sqrt(8 * 100 * 1m * pwr(10, lo_level / 10)) / 2}
.param f1         = 100meg
.param f2         = 120meg
.param lo         = 5g
.param settle     = 10n
.param window     = 50n
.param step       = 2p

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
vp1  sp   sk   sin(0 {tone}  {f1} 0 0 90)
vp2  sq   sp   sin(0 {tone}  {f2} 0 0 90)
vkp  sk   cm   pwl(0 {-2 * tone}  {step} 0)
vn1  sn   sl   sin(0 {-tone} {f1} 0 0 90)
vn2  so   sn   sin(0 {-tone} {f2} 0 0 90)
vkn  sl   cm   pwl(0 {2 * tone}   {step} 0)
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
* Analysis
* ------------------------------------------------------------------------------
* The record starts one step before the window, as linearize extrapolates
* its first sample, and runs one LO period past the window, where the
* post-script checks that it repeats. The levels and frequencies printed
* are read back from the sources, the levels to 0.001 dB, and the
* post-script takes its bins from them and from window_s.
.tran {step} {settle + window + 1 / lo - step} {settle - step}
.csparam window = {window}

.control
set wr_singlescale
set wr_vecnames
run

let vout = v(rfp) - v(rfn)
let vin  = v(bbp) - v(bbn)
let idd  = -i(vdd)
linearize vout vin idd
wrdata twotone.dat vout vin

let supply = mean(idd) * 1e3
echo "idd_ma = $&supply"

let tone_one   = @vp1[sin]
let tone_two   = @vp2[sin]
let lo_sine    = @vlp[sin]
let tone_power = floor(1000 * 10 * log10((2 * tone_one[1]) ^ 2 / (8 * 100) / 1m) + 0.5) / 1000
let lo_power   = floor(1000 * 10 * log10((2 * lo_sine[1]) ^ 2 / (8 * 100) / 1m) + 0.5) / 1000
let f1_hz      = tone_one[2]
let f2_hz      = tone_two[2]
let lo_hz      = lo_sine[2]
echo "tone_level_dbm = $&tone_power"
echo "lo_level_dbm = $&lo_power"
echo "tone_f1_hz = $&f1_hz"
echo "tone_f2_hz = $&f2_hz"
echo "lo_hz = $&lo_hz"
echo "window_s = $&window"
.endc
.end
