* ==============================================================================
* load.spice          mixer collector load resistors
* ==============================================================================

.subckt load OUTP OUTN VDD VSS

* Each R_L is one rppd 20 um wide, which keeps the quad's tail current
* under 0.3 mA per um of width at every end of the corner space.
xrlp  VDD   OUTP  VSS   rppd w=20u l=9.27u b=0
xrln  VDD   OUTN  VSS   rppd w=20u l=9.27u b=0
.ends load
