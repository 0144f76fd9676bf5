* ==============================================================================
* clamp.spice          quad emitter clamps for full swing
* ==============================================================================

.subckt clamp EP EN VREF VSS

* Each PMOS sits in an NWell of its own on its emitter node and conducts
* once that node rises over VREF by its threshold, 1 uA at about 0.4 V in
* the typical models and near 0.25 V with fast MOS at 85 C. The LO buffer
* holds VREF near V_E. A side whose N2 is cut off then has most of its P3
* current taken to VSS here, rather than charging the node past the quad's
* emitter-base breakdown. The quad still carries the rest in reverse.
xcp   VSS   VREF  EP    EP    sg13_hv_pmos w=600u l=0.45u ng=60
xcn   VSS   VREF  EN    EN    sg13_hv_pmos w=600u l=0.45u ng=60
.ends clamp
