* ==============================================================================
* clamp.spice          quad emitter clamps for full swing
* ==============================================================================

.subckt clamp EP EN VREF VSS

* Each PMOS sits in an NWell of its own on its emitter node, and 1 uA flows
* once that node rises 0.4 V over VREF, which the LO buffer holds a constant
* drop below VDD. A side whose N2 is cut off then has most of its P3 current
* taken to VSS here, rather than charging the node past the quad's
* emitter-base breakdown. The quad still carries the rest in reverse.
xcp   VSS   VREF  EP    EP    sg13_hv_pmos w=600u l=0.45u ng=60
xcn   VSS   VREF  EN    EN    sg13_hv_pmos w=600u l=0.45u ng=60
.ends clamp
