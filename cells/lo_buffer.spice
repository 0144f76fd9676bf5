* ==============================================================================
* lo_buffer.spice          emitter-coupled LO buffer for the quad bases
* ==============================================================================

.subckt lo_buffer LOP LON QP QN ITAIL IBASE VDD VSS

* ------------------------------------------------------------------------------
* Input coupling, termination and base bias
* ------------------------------------------------------------------------------
* The bias cell draws its reference-derived current from IBASE through R_bias
* and R_ref, so the bases at BB and the clamp reference at IBASE sit constant
* drops below VDD and follow it one for one.
xcip  LOP   BP    cap_cmim w=36u l=36u
xcin  LON   BN    cap_cmim w=36u l=36u
xrtp  BP    BB    VSS   rppd w=8u  l=1.27u b=0
xrtn  BN    BB    VSS   rppd w=8u  l=1.27u b=0
xrbs  VDD   BB    VSS   rppd w=1u  l=18.4u b=0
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
* R_B and R_CM are rppd rather than rsil. rsil's spread and temperature
* coefficient would move R_CM's drop from 0.45 V at fast_cold to 0.77 V at
* slow_hot by hand, and V_E with it.
xrbp  CM    QP    VSS   rppd w=4u  l=1.85u b=0
xrbn  CM    QN    VSS   rppd w=4u  l=1.85u b=0
xrcm  VDD   CM    VSS   rppd w=8u  l=4.93u b=0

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
* The kit's mismatch draws each device in netlist order, so R_ref and its
* capacitor follow the devices above, whose samples then stay those of the
* buffer before the clamp.
xrrf  BB    IBASE VSS   rppd w=1u  l=9.1u  b=0
xcrf  IBASE VDD   cap_cmim w=40u l=40u
.ends lo_buffer
