* ==============================================================================
* twotone.sp          mixer conversion gain, OIP3 and supply, two tones
* ==============================================================================

.param level      = -20
.param first      = 1
.param second     = 1
.param f1         = 100meg
.param f2         = 120meg
* With the quad near saturation, as with R_L doubled, the common mode of its
* bases settles with about 7 ns, so the record starts after 20 ns.
.param settle     = 20n
.param window     = 50n
.param step       = 2p

.include mixer_ports.inc

* ------------------------------------------------------------------------------
* Record and supply
* ------------------------------------------------------------------------------
* The record also holds the quad's collectors and emitters, from which the
* post-script takes the quad's least Vce, and its tails, the emitter
* currents of its two devices on each side.
.control
set wr_singlescale
set wr_vecnames
save all
+ @q.xdut.xqd.xq1.qnpn13g2[ic] @q.xdut.xqd.xq1.qnpn13g2[ib]
+ @q.xdut.xqd.xq2.qnpn13g2[ic] @q.xdut.xqd.xq2.qnpn13g2[ib]
+ @q.xdut.xqd.xq3.qnpn13g2[ic] @q.xdut.xqd.xq3.qnpn13g2[ib]
+ @q.xdut.xqd.xq4.qnpn13g2[ic] @q.xdut.xqd.xq4.qnpn13g2[ib]
+ @n.xdut.xcl.xcp.nsg13_hv_pmos[ids] @n.xdut.xcl.xcn.nsg13_hv_pmos[ids]
run

let vout = v(rfp) - v(rfn)
let vin  = v(bbp) - v(bbn)
let idd  = -i(vdd)
let rfp  = v(rfp)
let rfn  = v(rfn)
let ep   = v(xdut.ep)
let en   = v(xdut.en)
let tail_p = @q.xdut.xqd.xq1.qnpn13g2[ic] + @q.xdut.xqd.xq1.qnpn13g2[ib]
+          + @q.xdut.xqd.xq2.qnpn13g2[ic] + @q.xdut.xqd.xq2.qnpn13g2[ib]
let tail_n = @q.xdut.xqd.xq3.qnpn13g2[ic] + @q.xdut.xqd.xq3.qnpn13g2[ib]
+          + @q.xdut.xqd.xq4.qnpn13g2[ic] + @q.xdut.xqd.xq4.qnpn13g2[ib]
linearize vout vin idd rfp rfn ep en tail_p tail_n
wrdata twotone.dat vout vin rfp rfn ep en tail_p tail_n

let supply = mean(idd) * 1e3
echo "idd_ma = $&supply"
.endc

.include clamp_measure.inc
.end
