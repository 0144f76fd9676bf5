* ==============================================================================
* quad_leak.sp          LO leak of the switching quad, ideal tails
* ==============================================================================

.param lo_peak   = 0.25
.param tail      = 5m
.param imbalance = 0
.param signal    = 2.7m
.param load      = 100

* ------------------------------------------------------------------------------
* Supply, LO and tails
* ------------------------------------------------------------------------------
vdd  vdd   0     {vdd}
vb   bias  0     {vdd - 0.6}
vlop lop   bias  sin(0 {lo_peak}  5g)
vlon lon   bias  sin(0 {-lo_peak} 5g)
itp  ep    0     sin({tail + imbalance / 2} {signal}  100meg)
itn  en    0     sin({tail - imbalance / 2} {-signal} 100meg)

* ------------------------------------------------------------------------------
* Quad and load
* ------------------------------------------------------------------------------
xquad outp outn lop lon ep en 0 quad
rlp   vdd  outp  {load}
rln   vdd  outn  {load}
rrf   outp outn  {load}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The 10 ns window holds 50 LO cycles and one baseband cycle, so the LO and
* its sidebands fall on harmonics 49 to 51 of 100 MHz. fourier resamples the
* window on fourgridsize points, and its default of 200 aliases the LO's
* odd harmonics onto the sidebands, so the grid is set to the 2 ps step.
.control
set nfreqs       = 52
set fourgridsize = 5000
tran 2p 15n 4.99n
let out = v(outp) - v(outn)
fourier 100meg out
let lsb      = fourier11[1][49]
let lo       = fourier11[1][50]
let usb      = fourier11[1][51]
let leak_dbc = db(lo / usb)
echo "quad_lsb_v = $&lsb"
echo "quad_usb_v = $&usb"
echo "quad_lo_v = $&lo"
echo "quad_leak_dbc = $&leak_dbc"
.endc
.end
