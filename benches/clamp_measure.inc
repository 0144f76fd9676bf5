* ==============================================================================
* clamp_measure.inc          quad emitter clamp current and margin
* ==============================================================================

* The deck saves both clamps' drain currents before its run. Their current
* is the two together, and their source-gate voltage is taken on the higher
* emitter node, both over the whole transient record. The higher node is
* half the sum plus half the difference, because the control language reads
* a greater-than sign as a redirection.
.control
setplot tran1
let clamp         = abs(@n.xdut.xcl.xcp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcl.xcn.nsg13_hv_pmos[ids])
let ep            = v(xdut.ep)
let en            = v(xdut.en)
let emitter_high  = (ep + en + abs(ep - en)) / 2
let clamp_sg      = emitter_high - v(xdut.vref)
let clamp_peak    = vecmax(clamp) * 1e6
let clamp_sg_peak = vecmax(clamp_sg)
echo "clamp_peak_ua = $&clamp_peak"
echo "clamp_sg_max_v = $&clamp_sg_peak"
.endc
