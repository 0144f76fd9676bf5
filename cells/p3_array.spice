* ==============================================================================
* p3_array.spice          P3 of both halves, the replica and R_S3
* ==============================================================================

.subckt p3_array EP EN LSP LSN GREF VDD VSS

* ------------------------------------------------------------------------------
* P3 units
* ------------------------------------------------------------------------------
* Ten units for each half and one for the replica, each unit in an NWell
* of its own on its source. The P half's gate is the N half's level-shift
* node and the N half's the P half's.

xpa1  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa2  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa3  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa4  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa5  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa6  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa7  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa8  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa9  EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3
xpa10 EP    LSN   SP    SP    sg13_hv_pmos w=30u l=0.45u ng=3

xpb1  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb2  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb3  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb4  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb5  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb6  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb7  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb8  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb9  EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpb10 EN    LSP   SN    SN    sg13_hv_pmos w=30u l=0.45u ng=3
xpr   GREF  GREF  SR    SR    sg13_hv_pmos w=30u l=0.45u ng=3

* End dummies of the units, gated off by the unit's source. A unit of three
* fingers has its source on one outer strip and its drain on the other, so
* one dummy of each unit is shorted on the source and one on the drain.
xdsa  SP    SP    SP    SP    sg13_hv_pmos w=100u l=0.45u ng=10
xdda  EP    SP    EP    SP    sg13_hv_pmos w=100u l=0.45u ng=10
xdsb  SN    SN    SN    SN    sg13_hv_pmos w=100u l=0.45u ng=10
xddb  EN    SN    EN    SN    sg13_hv_pmos w=100u l=0.45u ng=10
xdsr  SR    SR    SR    SR    sg13_hv_pmos w=10u  l=0.45u ng=1
xddr  GREF  SR    GREF  SR    sg13_hv_pmos w=10u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* R_S3
* ------------------------------------------------------------------------------
* One segment for each half and ten in series for the replica, which
* carries a tenth of a half's current
xra   VDD   SP    VSS   rppd w=16u l=5.96u b=0
xrb   VDD   SN    VSS   rppd w=16u l=5.96u b=0
xrr1  VDD   R1    VSS   rppd w=16u l=5.96u b=0
xrr2  R1    R2    VSS   rppd w=16u l=5.96u b=0
xrr3  R2    R3    VSS   rppd w=16u l=5.96u b=0
xrr4  R3    R4    VSS   rppd w=16u l=5.96u b=0
xrr5  R4    R5    VSS   rppd w=16u l=5.96u b=0
xrr6  R5    R6    VSS   rppd w=16u l=5.96u b=0
xrr7  R6    R7    VSS   rppd w=16u l=5.96u b=0
xrr8  R7    R8    VSS   rppd w=16u l=5.96u b=0
xrr9  R8    R9    VSS   rppd w=16u l=5.96u b=0
xrr10 R9    SR    VSS   rppd w=16u l=5.96u b=0
.ends p3_array
