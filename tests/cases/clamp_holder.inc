* ==============================================================================
* clamp_holder.inc          clamp cell on forced emitter nodes
* ==============================================================================

* The emitter nodes carry ep_level and en_level with a 100 MHz sine of
* ep_swing and en_swing, and the reference sits at 0.6 V, so the clamp on
* the swinging node conducts at its peak.
.subckt holder vss
vep  ep     vss  sin({ep_level} {ep_swing} 100meg)
ven  en     vss  sin({en_level} {en_swing} 100meg)
vrf  vref  vss  0.6
xcl  ep     en   vref vss clamp
.ends

xdut 0 holder

.tran 10p 10n

.control
save all
+ @n.xdut.xcl.xcp.nsg13_hv_pmos[ids] @n.xdut.xcl.xcn.nsg13_hv_pmos[ids]
run
.endc

.include ../../benches/clamp_measure.inc
.include ../../cells/clamp.spice
