* ==============================================================================
* lo_buffer.spice          emitter-coupled LO buffer for the quad bases
* ==============================================================================

.subckt lo_buffer LOP LON QP QN ITAIL BB VREF VDD VSS

* ------------------------------------------------------------------------------
* Input coupling, termination and base bias
* ------------------------------------------------------------------------------
* The bias cell draws its base-bias current from the pin BB through R_bias,
* so the bases sit one current times R_bias below VDD.
xcip  LOP   BP    cap_cmim w=36u l=36u
xcin  LON   BN    cap_cmim w=36u l=36u
xrtp  BP    BB    VSS   rppd w=8u  l=1.27u b=0
xrtn  BN    BB    VSS   rppd w=8u  l=1.27u b=0
xrbs  VDD   BB    VSS   rppd w=1u  l=34.6u b=0
xcbs  BB    VDD   cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Emitter-coupled pair
* ------------------------------------------------------------------------------
xq1   QN    BP    EB    VSS   npn13G2 Nx=3 le=0.9u we=0.07u
xq2   QP    BN    EB    VSS   npn13G2 Nx=3 le=0.9u we=0.07u
xqd1  VSS   VSS   VSS   VSS   npn13G2 Nx=3 le=0.9u we=0.07u
xqd2  VSS   VSS   VSS   VSS   npn13G2 Nx=3 le=0.9u we=0.07u

* ------------------------------------------------------------------------------
* Collector loads
* ------------------------------------------------------------------------------
* R_B and R_CM are rppd, the resistor of the bias cell's cores, so their
* drops are mostly ratios of rppd times a core voltage. Their contact
* resistance and the cores' own spread still move V_E by about 45 mV
* between the passives corners. ITAIL rises with temperature just enough to
* cancel the quad's V_BE in V_E.
xrbp  CM    QP    VSS   rppd w=4u  l=2.56u b=0
xrbn  CM    QN    VSS   rppd w=4u  l=2.56u b=0
xrcm  VDD   CM    VSS   rppd w=8u  l=5.73u b=0

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
xnr   ITAIL ITAIL VSS   VSS   sg13_hv_nmos w=5u   l=1u  ng=1
xnt   EB    ITAIL VSS   VSS   sg13_hv_nmos w=330u l=1u  ng=66
xnd1  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u   l=1u  ng=1
xnd2  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u   l=1u  ng=1

* ------------------------------------------------------------------------------
* Clamp reference
* ------------------------------------------------------------------------------
* VREF is a tap of a divider from VDD to the pair's emitters, which sit the
* bases' drop and one V_BE below VDD as the quad's emitters do. V_E less
* VREF then stays within -0.06 to +0.02 V over the corner space, rising
* with temperature as the tap carries only part of V_BE. The capacitor
* takes the emitters' ripple at twice the LO frequency off it.
* The kit's mismatch draws each device in netlist order, so these follow
* the devices above, whose samples then stay those of the buffer before.
xrrf  VDD   VREF  VSS   rppd w=0.5u l=68.8u b=0
xrrx  VREF  EB    VSS   rppd w=0.5u l=13u   b=0
xcrf  VREF  VDD   cap_cmim w=40u l=40u
.ends lo_buffer
