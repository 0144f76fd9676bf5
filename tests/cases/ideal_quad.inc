* ==============================================================================
* ideal_quad.inc          behavioural switching quad for bench tests
* ==============================================================================

* The tails are read through zero-volt sources and steered by tanh of the LO
* difference, so the quad is an ideal multiplier with a known gain.
.subckt quad outp outn lop lon ep en vss
vep ep  epx 0
ven en  enx 0
vsp epx vss 1
vsn enx vss 1
bp  outp vss i = (i(vep) * (1 + tanh(v(lop, lon) / 0.0517)) + i(ven) * (1 - tanh(v(lop, lon) / 0.0517))) / 2
bn  outn vss i = (i(vep) * (1 - tanh(v(lop, lon) / 0.0517)) + i(ven) * (1 + tanh(v(lop, lon) / 0.0517))) / 2
.ends
