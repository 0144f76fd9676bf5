* ==============================================================================
* bias.spice          PTAT and CTAT references and output mirrors
* ==============================================================================

.subckt bias IBN IBP ITAIL IBASE VDD VSS

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------
* A constant-gm core with rppd. Its pair runs near weak inversion, where the
* current approaches a PTAT voltage over R. N1 and P1 set R_in and stay on
* this current alone.
xpa   VN    VP    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xpb   VP    VP    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xna   VN    VN    VSS   VSS   sg13_hv_nmos w=40u  l=1u  ng=4
xnb   VP    VN    RS    VSS   sg13_hv_nmos w=320u l=1u  ng=32
xrr   RS    VSS   VSS   rppd w=1u l=14.1u b=0

* ------------------------------------------------------------------------------
* CTAT core
* ------------------------------------------------------------------------------
* The matched NMOS pair copies the pnpMPA's emitter-base voltage onto R_c,
* so this current is V_EB over the same rppd as the PTAT core's.
xca   CA    CA    QE    VSS   sg13_hv_nmos w=20u  l=2u  ng=2
xcb   CB    CA    CR    VSS   sg13_hv_nmos w=20u  l=2u  ng=2
xcp   CB    CB    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xcq   CA    CB    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xqe   VSS   VSS   QE    pnpMPA a=2p p=6u
xrc   CR    VSS   VSS   rppd w=1u l=120u b=0

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With a core off, the weak pull-up holds its start node high and the
* injector drives current from the PMOS diode into the NMOS diode. Once the
* NMOS diode rises, the sense device pulls the start node low.
xsu   ST    VSS   VDD   VDD   sg13_hv_pmos w=1u   l=50u ng=1
xss   ST    VN    VSS   VSS   sg13_hv_nmos w=40u  l=1u  ng=4
xsi   VP    ST    VN    VSS   sg13_hv_nmos w=2u   l=1u  ng=1
xtu   TS    VSS   VDD   VDD   sg13_hv_pmos w=1u   l=50u ng=1
xts   TS    CR    VSS   VSS   sg13_hv_nmos w=40u  l=1u  ng=4
xti   CB    TS    CA    VSS   sg13_hv_nmos w=2u   l=1u  ng=1

* ------------------------------------------------------------------------------
* PMOS outputs
* ------------------------------------------------------------------------------
* Each output sums a PTAT and a CTAT mirror. IBN has the mix that is flat
* in temperature, and ITAIL the one that rises just enough to cancel the
* quad's V_BE in the drop that places V_E.
xpn1  IBN   VP    VDD   VDD   sg13_hv_pmos w=8u   l=4u  ng=1
xpn2  IBN   CB    VDD   VDD   sg13_hv_pmos w=12u  l=4u  ng=1
xpt1  ITAIL VP    VDD   VDD   sg13_hv_pmos w=10.1u l=4u ng=1
xpt2  ITAIL CB    VDD   VDD   sg13_hv_pmos w=4.3u l=4u  ng=1
xpg   ND    VP    VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xpd1  NE    VP    VDD   VDD   sg13_hv_pmos w=7u   l=4u  ng=1
xpd2  NE    CB    VDD   VDD   sg13_hv_pmos w=3u   l=4u  ng=1
xpx1  VDD   VDD   VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1
xpx2  VDD   VDD   VDD   VDD   sg13_hv_pmos w=10u  l=4u  ng=1

* ------------------------------------------------------------------------------
* NMOS outputs
* ------------------------------------------------------------------------------
xno0  ND    ND    VSS   VSS   sg13_hv_nmos w=5u   l=2u  ng=1
xno1  IBP   ND    VSS   VSS   sg13_hv_nmos w=10u  l=2u  ng=2
xne0  NE    NE    VSS   VSS   sg13_hv_nmos w=5u   l=2u  ng=1
xne1  IBASE NE    VSS   VSS   sg13_hv_nmos w=20u  l=2u  ng=4
xnx1  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u   l=2u  ng=1
xnx2  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u   l=2u  ng=1
.ends bias
