* ==============================================================================
* rls_pair.spice          level-shift resistors R_ls of both halves
* ==============================================================================

.subckt rls_pair LSP LSN YP YN VSS
xrlsp1 LSP   RP1   VSS   rppd w=4u l=22u b=0
xrlsp2 RP1   RP2   VSS   rppd w=4u l=22u b=0
xrlsp3 RP2   RP3   VSS   rppd w=4u l=22u b=0
xrlsp4 RP3   YP    VSS   rppd w=4u l=22u b=0
xrlsn1 LSN   RN1   VSS   rppd w=4u l=22u b=0
xrlsn2 RN1   RN2   VSS   rppd w=4u l=22u b=0
xrlsn3 RN2   RN3   VSS   rppd w=4u l=22u b=0
xrlsn4 RN3   YN    VSS   rppd w=4u l=22u b=0
.ends
