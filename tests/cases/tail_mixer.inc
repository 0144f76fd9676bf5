* ==============================================================================
* tail_mixer.inc          landed quad on behavioural tails, feedthrough test
* ==============================================================================

* The quad switches two tails of tail_dc, which differ by tail_offset and
* carry tail_gm times the pin difference between them. Its bases sit at
* 2.5 V and follow the LO pins with 0.25 V per side at the bench's drive,
* and the clamp's reference sits at 1.8 V.
.param tail_dc = 5m
.param tail_gm = 60m

.subckt mixer bbp bbn lop lon rfp rfn vdd vss
rip  bbp   vss   50
rin  bbn   vss   50
rlp  lop   vss   50
rln  lon   vss   50
vb   base  vss   2.5
eqp  qp    base  lop  lon  {0.25 / lo_side}
eqn  qn    base  lon  lop  {0.25 / lo_side}
xqd  rfp   rfn   qp   qn   ep   en   vss  quad
btp  ep    vss   i = tail_dc + tail_offset / 2 + tail_gm * v(bbp, bbn) / 2
btn  en    vss   i = tail_dc - tail_offset / 2 - tail_gm * v(bbp, bbn) / 2
rlo  vdd   rfp   100
rlq  vdd   rfn   100
vrf  vref vss   1.8
xcl  ep    en    vref vss  clamp
.ends

.include ../../cells/quad.spice
.include ../../cells/clamp.spice
