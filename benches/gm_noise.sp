* ==============================================================================
* gm_noise.sp          gm_cell noise at 100 MHz, with and without P3
* ==============================================================================

.param emitter   = 1.45
.param bias      = 50u

* ------------------------------------------------------------------------------
* Supply, bias and held emitters
* ------------------------------------------------------------------------------
vdd  vdd  0    {vdd}
vep  ep   0    {vdd - emitter}
ven  en   0    {vdd - emitter}
ibn  vdd  ibn  {bias}
ibp  ibp  0    {bias}

xdut xp xn ep en ibn ibp vdd 0 gm_cell

* ------------------------------------------------------------------------------
* Floating 100 ohm port and wiring
* ------------------------------------------------------------------------------
vin  sp   sn   dc 0 ac 1
rpp  sp   xp   50
rpn  sn   xn   50
cwp  xp   0    0.25p
cwn  xn   0    0.25p

* ------------------------------------------------------------------------------
* Output current and P3 hold
* ------------------------------------------------------------------------------
* The output is the differential emitter current, as a noiseless voltage.
* The two capacitors reach the P3 gates by their schematic names. They are
* negligible in the first run and hold both gates at their DC level in the
* second, which shows the noise without the cancelling path.
bout out  0    v = i(ven) - i(vep)
chp  xdut.lsp vdd 1e-18
chn  xdut.lsn vdd 1e-18

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
noise v(out) vin lin 1 100meg 100meg
let working = inoise_spectrum
echo "gm_noise_in_v = $&working"
alter chp c=1u
alter chn c=1u
noise v(out) vin lin 1 100meg 100meg
let held = inoise_spectrum
echo "gm_noise_held_in_v = $&held"
echo "gm_temp_c = $temp"
echo "gm_source_ohm = 100"
.endc
.end
