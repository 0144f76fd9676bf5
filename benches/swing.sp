* ==============================================================================
* swing.sp          npn13G2 collector-emitter extremes at full swing
* ==============================================================================

* The short form drives one tone at the peak of two tones of level each,
* over one period of the tone. Its figures fall as the settling grows, so
* the window starts after 15 ns, where both lay within 4 mV of the long
* form at tt and each LO level. After 10 ns veb_max_v lay 14 mV over it,
* and a 4 ps step put vce_max_v 12 mV under it at 0 dBm of LO. long_form =
* 1 gives the long form, the twotone's short form at this level.
.param long_form  = 0
.param level      = -3
.param first      = {long_form ? 1 : 2}
.param second     = {long_form ? 1 : 0}
.param f1         = 100meg
.param f2         = 120meg
.param settle     = {long_form ? 10n : 15n}
.param window     = {long_form ? 50n : 10n}
.param step       = 2p

.include mixer_ports.inc

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* The quad's tails are the emitter currents of its two devices on each side,
* from the collector and base currents of their model instances, and the
* clamps' currents are their drain currents.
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

let rfp    = v(rfp)
let rfn    = v(rfn)
let ep     = v(xdut.ep)
let en     = v(xdut.en)
let qp     = v(xdut.qp)
let qn     = v(xdut.qn)
let eb     = v(xdut.xlo.eb)
let bp     = v(xdut.xlo.bp)
let bn     = v(xdut.xlo.bn)
let yp     = v(xdut.xgm.yp)
let yn     = v(xdut.xgm.yn)
let tail_p = @q.xdut.xqd.xq1.qnpn13g2[ic] + @q.xdut.xqd.xq1.qnpn13g2[ib]
+          + @q.xdut.xqd.xq2.qnpn13g2[ic] + @q.xdut.xqd.xq2.qnpn13g2[ib]
let tail_n = @q.xdut.xqd.xq3.qnpn13g2[ic] + @q.xdut.xqd.xq3.qnpn13g2[ib]
+          + @q.xdut.xqd.xq4.qnpn13g2[ic] + @q.xdut.xqd.xq4.qnpn13g2[ib]
let clamp_p = abs(@n.xdut.xcl.xcp.nsg13_hv_pmos[ids])
let clamp_n = abs(@n.xdut.xcl.xcn.nsg13_hv_pmos[ids])
linearize rfp rfn ep en qp qn eb bp bn yp yn tail_p tail_n clamp_p clamp_n
wrdata swing.dat rfp rfn ep en qp qn eb bp bn yp yn tail_p tail_n clamp_p clamp_n
.endc
.end
