* ==============================================================================
* op.sp          mixer operating point, branches, levels and npn13G2 bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------------------
* The baseband port floats as in the match bench, the LO pins rest on their
* 50 ohm source resistors, and the RF port is its 100 ohm load.
vdd  vdd  0    {vdd}

xdut bbp bbn lop lon rfp rfn vdd 0 mixer

rbp  bbp  cm   50
rbn  bbn  cm   50
rcm  cm   0    1T
rlp  lop  0    50
rln  lon  0    50
rrf  rfp  rfn  100

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
op

* Supply
let idd = -i(vdd) * 1e3
echo "idd_ma = $&idd"

* Transconductor, XP half and shared loops
* R_F carries what P1 and the shift source feed into node Y and N1 does not
* drain. N2 is 16 equal units and P3 ten, each on the same nets, so a unit's
* current times its count is the device's.
let n2_units  = 16
let p3_units  = 10
let gm_n1     = @n.xdut.xgm.xn1.xn1p.nsg13_hv_nmos[ids] * 1e3
let gm_p1     = abs(@n.xdut.xgm.xp1.xp1p.nsg13_hv_pmos[ids]) * 1e3
let gm_shift  = abs(@n.xdut.xgm.xsh.xishp.nsg13_hv_pmos[ids]) * 1e3
let gm_rf     = gm_p1 + gm_shift - gm_n1
let gm_aux    = @n.xdut.xgm.xaux.xauxp.nsg13_hv_nmos[ids] * 1e3
let gm_n2     = @n.xdut.xgm.xn2.xna1.nsg13_hv_nmos[ids] * n2_units * 1e3
let gm_p3     = abs(@n.xdut.xgm.xp3.xpa1.nsg13_hv_pmos[ids]) * p3_units * 1e3
let gm_loop   = @n.xdut.xgm.xeat.nsg13_hv_nmos[ids] * 1e3
let gm_replica= @n.xdut.xgm.xnrp.nsg13_hv_nmos[ids] * 1e3
echo "i_n1_ma = $&gm_n1"
echo "i_rf_ma = $&gm_rf"
echo "i_p1_ma = $&gm_p1"
echo "i_shift_ma = $&gm_shift"
echo "i_aux_ma = $&gm_aux"
echo "i_n2_ma = $&gm_n2"
echo "i_p3_ma = $&gm_p3"
echo "i_gm_loop_ma = $&gm_loop"
echo "i_gm_replica_ma = $&gm_replica"

* Quad, with each tail the sum of its pair's emitter currents
let ie1 = @q.xdut.xqd.xq1.qnpn13g2[ic] + @q.xdut.xqd.xq1.qnpn13g2[ib]
let ie2 = @q.xdut.xqd.xq2.qnpn13g2[ic] + @q.xdut.xqd.xq2.qnpn13g2[ib]
let ie3 = @q.xdut.xqd.xq3.qnpn13g2[ic] + @q.xdut.xqd.xq3.qnpn13g2[ib]
let ie4 = @q.xdut.xqd.xq4.qnpn13g2[ic] + @q.xdut.xqd.xq4.qnpn13g2[ib]
let tail_p = (ie1 + ie2) * 1e3
let tail_n = (ie3 + ie4) * 1e3
let load_p = (@q.xdut.xqd.xq1.qnpn13g2[ic] + @q.xdut.xqd.xq3.qnpn13g2[ic]) * 1e3
let load_n = (@q.xdut.xqd.xq2.qnpn13g2[ic] + @q.xdut.xqd.xq4.qnpn13g2[ic]) * 1e3
echo "i_tail_p_ma = $&tail_p"
echo "i_tail_n_ma = $&tail_n"
echo "i_load_p_ma = $&load_p"
echo "i_load_n_ma = $&load_n"

* LO buffer
let lo_tail = @n.xdut.xlo.xnt.nsg13_hv_nmos[ids] * 1e3
let lo_base = @n.xdut.xbs.xne1.nsg13_hv_nmos[ids] * 1e3
echo "i_lo_tail_ma = $&lo_tail"
echo "i_lo_base_bias_ma = $&lo_base"

* Quad emitter clamps
let clamp_p  = abs(@n.xdut.xcl.xcp.nsg13_hv_pmos[ids]) * 1e6
let clamp_n  = abs(@n.xdut.xcl.xcn.nsg13_hv_pmos[ids]) * 1e6
let clamp_sg = v(xdut.ep) - v(xdut.vref)
echo "i_clamp_p_ua = $&clamp_p"
echo "i_clamp_n_ua = $&clamp_n"
echo "v_clamp_ref = $&v(xdut.vref)"
echo "v_clamp_sg = $&clamp_sg"

* Bias cell
let core_a   = @n.xdut.xbs.xna.nsg13_hv_nmos[ids] * 1e3
let core_b   = @n.xdut.xbs.xnb.nsg13_hv_nmos[ids] * 1e3
let ctat_a   = @n.xdut.xbs.xca.nsg13_hv_nmos[ids] * 1e3
let ctat_b   = @n.xdut.xbs.xcb.nsg13_hv_nmos[ids] * 1e3
let start    = (abs(@n.xdut.xbs.xsu.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbs.xtu.nsg13_hv_pmos[ids])) * 1e3
let out_ibn  = (abs(@n.xdut.xbs.xpn1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbs.xpn2.nsg13_hv_pmos[ids])) * 1e3
let out_tail = (abs(@n.xdut.xbs.xpt1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbs.xpt2.nsg13_hv_pmos[ids])) * 1e3
let out_nd   = abs(@n.xdut.xbs.xpg.nsg13_hv_pmos[ids]) * 1e3
let out_ne   = (abs(@n.xdut.xbs.xpd1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbs.xpd2.nsg13_hv_pmos[ids])) * 1e3
let out_ibp  = @n.xdut.xbs.xno1.nsg13_hv_nmos[ids] * 1e3
let overhead = core_a + core_b + ctat_a + ctat_b + start + out_ibn + out_tail + out_nd + out_ne + out_ibp + lo_base
echo "i_reference_ma = $&core_a"
echo "i_reference_b_ma = $&core_b"
echo "i_ctat_ma = $&ctat_a"
echo "i_ctat_b_ma = $&ctat_b"
echo "i_start_ma = $&start"
echo "i_bias_ibn_ma = $&out_ibn"
echo "i_bias_ibp_ma = $&out_ibp"
echo "i_bias_tail_ma = $&out_tail"
echo "i_bias_diode_ma = $&out_nd"
echo "i_bias_base_diode_ma = $&out_ne"
echo "i_bias_overhead_ma = $&overhead"

* N2 tail loop
let n2_replica = @n.xdut.xgm.xn2r.nsg13_hv_nmos[ids] * 1e3
echo "i_n2_replica_ma = $&n2_replica"
echo "v_n2_tail = $&v(xdut.xgm.nb)"
echo "v_n2_tail_gate = $&v(xdut.xgm.tg)"

* Levels
echo "v_e = $&v(xdut.ep)"
let e_drop  = v(vdd) - v(xdut.ep)
echo "v_e_below_vdd = $&e_drop"
echo "v_quad_base = $&v(xdut.qp)"
echo "v_lo_common = $&v(xdut.xlo.cm)"
echo "v_lo_base = $&v(xdut.xlo.bp)"
echo "v_lo_emitter = $&v(xdut.xlo.eb)"
let lo_drop = v(vdd) - v(xdut.xlo.eb)
echo "v_lo_emitter_below_vdd = $&lo_drop"
echo "v_baseband = $&v(bbp)"
echo "v_rf = $&v(rfp)"

* npn13G2 bias, end dummies left out. Each device has its own names, so
* that a device missing from the netlist leaves its figures unset rather
* than repeating those of the device before it.

let quad_q1_vce  = v(rfp) - v(xdut.ep)
let quad_q1_vbc  = v(xdut.qp) - v(rfp)
let quad_q1_icnx = @q.xdut.xqd.xq1.qnpn13g2[ic] * 1e3 / 4
echo "quad_q1_vce_v = $&quad_q1_vce"
echo "quad_q1_vbc_v = $&quad_q1_vbc"
echo "quad_q1_ic_per_nx_ma = $&quad_q1_icnx"

let quad_q2_vce  = v(rfn) - v(xdut.ep)
let quad_q2_vbc  = v(xdut.qn) - v(rfn)
let quad_q2_icnx = @q.xdut.xqd.xq2.qnpn13g2[ic] * 1e3 / 4
echo "quad_q2_vce_v = $&quad_q2_vce"
echo "quad_q2_vbc_v = $&quad_q2_vbc"
echo "quad_q2_ic_per_nx_ma = $&quad_q2_icnx"

let quad_q3_vce  = v(rfp) - v(xdut.en)
let quad_q3_vbc  = v(xdut.qn) - v(rfp)
let quad_q3_icnx = @q.xdut.xqd.xq3.qnpn13g2[ic] * 1e3 / 4
echo "quad_q3_vce_v = $&quad_q3_vce"
echo "quad_q3_vbc_v = $&quad_q3_vbc"
echo "quad_q3_ic_per_nx_ma = $&quad_q3_icnx"

let quad_q4_vce  = v(rfn) - v(xdut.en)
let quad_q4_vbc  = v(xdut.qp) - v(rfn)
let quad_q4_icnx = @q.xdut.xqd.xq4.qnpn13g2[ic] * 1e3 / 4
echo "quad_q4_vce_v = $&quad_q4_vce"
echo "quad_q4_vbc_v = $&quad_q4_vbc"
echo "quad_q4_ic_per_nx_ma = $&quad_q4_icnx"

let lo_q1_vce  = v(xdut.qn) - v(xdut.xlo.eb)
let lo_q1_vbc  = v(xdut.xlo.bp) - v(xdut.qn)
let lo_q1_icnx = @q.xdut.xlo.xq1.qnpn13g2[ic] * 1e3 / 3
echo "lo_q1_vce_v = $&lo_q1_vce"
echo "lo_q1_vbc_v = $&lo_q1_vbc"
echo "lo_q1_ic_per_nx_ma = $&lo_q1_icnx"

let lo_q2_vce  = v(xdut.qp) - v(xdut.xlo.eb)
let lo_q2_vbc  = v(xdut.xlo.bn) - v(xdut.qp)
let lo_q2_icnx = @q.xdut.xlo.xq2.qnpn13g2[ic] * 1e3 / 3
echo "lo_q2_vce_v = $&lo_q2_vce"
echo "lo_q2_vbc_v = $&lo_q2_vbc"
echo "lo_q2_ic_per_nx_ma = $&lo_q2_icnx"

* Summaries are taken from the figures above and stay unset if any is.
let vce_min_quad  = min(min(quad_q1_vce, quad_q2_vce), min(quad_q3_vce, quad_q4_vce))
let vce_min_lo    = min(lo_q1_vce, lo_q2_vce)
let vce_max_quad  = max(max(quad_q1_vce, quad_q2_vce), max(quad_q3_vce, quad_q4_vce))
let vce_max       = max(vce_max_quad, max(lo_q1_vce, lo_q2_vce))
let vbc_max_quad  = max(max(quad_q1_vbc, quad_q2_vbc), max(quad_q3_vbc, quad_q4_vbc))
let vbc_max       = max(vbc_max_quad, max(lo_q1_vbc, lo_q2_vbc))
let ic_max_quad   = max(max(quad_q1_icnx, quad_q2_icnx), max(quad_q3_icnx, quad_q4_icnx))
let ic_per_nx_max = max(ic_max_quad, max(lo_q1_icnx, lo_q2_icnx))
echo "npn_vce_min_quad_v = $&vce_min_quad"
echo "npn_vce_min_lo_v = $&vce_min_lo"
echo "npn_vce_max_v = $&vce_max"
echo "npn_vbc_max_v = $&vbc_max"
echo "npn_ic_per_nx_max_ma = $&ic_per_nx_max"
.endc
.end
