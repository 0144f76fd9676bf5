* ==============================================================================
* p1_array.spice          P1 of both halves and the IBP mirror
* ==============================================================================

.subckt p1_array YP YN IBP CAS XREF T2 PQ TG VDD

* ------------------------------------------------------------------------------
* Loads of Y
* ------------------------------------------------------------------------------
xp1p  YP    IBP   VDD   VDD   sg13_hv_pmos w=560u l=2u ng=56
xp1n  YN    IBP   VDD   VDD   sg13_hv_pmos w=560u l=2u ng=56

* ------------------------------------------------------------------------------
* Reference strip
* ------------------------------------------------------------------------------
* The diode of IBP and its copies for N1C's gate, the N1 replica and the
* input loop's tail, and the PMOS copy of IBN for the N2 replica
xpr   IBP   IBP   VDD   VDD   sg13_hv_pmos w=10u  l=2u ng=1
xpc   CAS   IBP   VDD   VDD   sg13_hv_pmos w=10u  l=2u ng=1
xpi   XREF  IBP   VDD   VDD   sg13_hv_pmos w=10u  l=2u ng=1
xebt  T2    IBP   VDD   VDD   sg13_hv_pmos w=10u  l=2u ng=1
xpqr  TG    PQ    VDD   VDD   sg13_hv_pmos w=10u  l=2u ng=1
xpq   PQ    PQ    VDD   VDD   sg13_hv_pmos w=10u  l=2u ng=1

* ------------------------------------------------------------------------------
* End dummies
* ------------------------------------------------------------------------------
* The P1 strips' rows end in dummies shorted to VDD, and the reference's
* row in one on each diode's drain
xd    VDD   VDD   VDD   VDD   sg13_hv_pmos w=280u l=2u ng=28
xdr   IBP   VDD   IBP   VDD   sg13_hv_pmos w=10u  l=2u ng=1
xdq   PQ    VDD   PQ    VDD   sg13_hv_pmos w=10u  l=2u ng=1
.ends
