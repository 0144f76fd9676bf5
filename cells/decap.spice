* ==============================================================================
* decap.spice          supply decoupling bank
* ==============================================================================

.subckt decap VDD VSS
xc1   VDD   VSS   cap_cmim w=40u l=40u
xc2   VDD   VSS   cap_cmim w=40u l=40u
xc3   VDD   VSS   cap_cmim w=40u l=40u
xc4   VDD   VSS   cap_cmim w=40u l=40u
.ends decap
