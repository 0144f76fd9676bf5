* ==============================================================================
* cls_pair.spice          level-shift capacitors C_ls of both halves
* ==============================================================================

.subckt cls_pair LSP LSN YP YN
xclsp LSP   YP    cap_cmim w=37u l=37u
xclsn LSN   YN    cap_cmim w=37u l=37u
.ends
