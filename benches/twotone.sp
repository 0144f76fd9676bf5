* ==============================================================================
* twotone.sp          mixer conversion gain, OIP3 and supply, two tones
* ==============================================================================

.param level      = -20
.param first      = 1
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
* The record also holds the quad's collectors and emitters, from which the
* post-script takes the quad's least Vce.
.control
set wr_singlescale
set wr_vecnames
save all
+ @n.xdut.xcl.xcp.nsg13_hv_pmos[ids] @n.xdut.xcl.xcn.nsg13_hv_pmos[ids]
run

let vout = v(rfp) - v(rfn)
let vin  = v(bbp) - v(bbn)
let idd  = -i(vdd)
let rfp  = v(rfp)
let rfn  = v(rfn)
let ep   = v(xdut.ep)
let en   = v(xdut.en)
linearize vout vin idd rfp rfn ep en
wrdata twotone.dat vout vin rfp rfn ep en

let supply = mean(idd) * 1e3
echo "idd_ma = $&supply"
.endc

.include clamp_measure.inc
.end
