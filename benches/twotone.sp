* ==============================================================================
* twotone.sp          mixer conversion gain, OIP3 and supply, two tones
* ==============================================================================

.param level      = -20
.param second     = 1
.param f1         = 100meg
.param f2         = 120meg
.param settle     = 10n
.param window     = 50n
.param step       = 2p

.include mixer_ports.inc

* ------------------------------------------------------------------------------
* Record and supply
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save all
+ @n.xdut.xcl.xcp.nsg13_hv_pmos[ids] @n.xdut.xcl.xcn.nsg13_hv_pmos[ids]
run

let vout = v(rfp) - v(rfn)
let vin  = v(bbp) - v(bbn)
let idd  = -i(vdd)
linearize vout vin idd
wrdata twotone.dat vout vin

let supply = mean(idd) * 1e3
echo "idd_ma = $&supply"
.endc

.include clamp_measure.inc
.end
