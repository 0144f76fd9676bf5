* ==============================================================================
* feedthrough.sp          mixer LO feedthrough with one baseband tone
* ==============================================================================

* One tone of -14 dBm available, the peak envelope of the twotone's two
* -20 dBm tones, at every corner and mismatch sample. The window starts
* after 30 ns, not the plan's 5 ns, because a mismatched transconductor
* shifts the mean of Y differentially when the tone starts, and the level
* shift carries the last part of that shift to P3 with a time constant near
* 15 ns. With 5 ns a third of the samples of the earlier transconductor
* still moved, and with 10 ns one sample of this one.
.param level      = -14
.param first      = 1
.param second     = 0
.param f1         = 100meg
.param f2         = 120meg
.param settle     = 30n
.param window     = 10n
.param step       = 4p

.include mixer_ports.inc

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* The quad's tails are the emitter currents of its two devices on each side,
* from the collector and base currents of their model instances.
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

let vout   = v(rfp) - v(rfn)
let vin    = v(bbp) - v(bbn)
let tail_p = @q.xdut.xqd.xq1.qnpn13g2[ic] + @q.xdut.xqd.xq1.qnpn13g2[ib]
+          + @q.xdut.xqd.xq2.qnpn13g2[ic] + @q.xdut.xqd.xq2.qnpn13g2[ib]
let tail_n = @q.xdut.xqd.xq3.qnpn13g2[ic] + @q.xdut.xqd.xq3.qnpn13g2[ib]
+          + @q.xdut.xqd.xq4.qnpn13g2[ic] + @q.xdut.xqd.xq4.qnpn13g2[ib]
linearize vout vin tail_p tail_n
wrdata feedthrough.dat vout vin tail_p tail_n
.endc

.include clamp_measure.inc
.end
