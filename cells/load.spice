* ==============================================================================
* load.spice          mixer collector load resistors
* ==============================================================================

.subckt load OUTP OUTN VDD VSS

* Each R_L is one rppd 20 um wide, which keeps the 5 mA quad current at
* 0.25 mA per um of width.
xrlp  VDD   OUTP  VSS   rppd w=20u l=7.42u b=0
xrln  VDD   OUTN  VSS   rppd w=20u l=7.42u b=0
.ends load
