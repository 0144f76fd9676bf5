* ==============================================================================
* multiplier_mixer.inc          behavioural mixer for the two-tone bench test
* ==============================================================================

* The baseband current y = a1 vin + a3 vin^3 is multiplied by the LO, and its
* derivative over 2 pi f0 by the LO's quadrature, so that a component at f
* comes out at LO + f with weight (1 + f / f0) / 2 and at LO - f with
* (1 - f / f0) / 2. The two sidebands differ, so a swapped one shows. The LO
* is read from the pins and scaled by the bench's drive to unit amplitude.
* The clamp sits on emitter nodes held 0.1 V below its reference. A quad of
* npn13G2 stands apart from the signal path, its tails forced to 3 and 2
* mA, for the bench's probes of the tails.
.param multiplier_a1 = 30m
.param multiplier_a3 = -20m
.param multiplier_f0 = 300meg

.subckt mixer bbp bbn lop lon rfp rfn vdd vss
rip  bbp  vss  50
rin  bbn  vss  50
rlp  lop  vss  50
rln  lon  vss  50
rlo  vdd  rfp  100
rlq  vdd  rfn  100

by   y    vss  v = multiplier_a1 * v(bbp, bbn) + multiplier_a3 * v(bbp, bbn) * v(bbp, bbn) * v(bbp, bbn)
bq   q    vss  v = ddt(v(y)) / (2 * pi * multiplier_f0)
bc   c    vss  v = v(lop, lon) / lo_side
bs   s    vss  v = ddt(v(c)) / (2 * pi * lo)
bo   rfp  rfn  i = v(y) * v(c) - v(q) * v(s)

xqd  qc     qb     qe1    qe2    vss    multiplier_quad
vqc  qc     vss  2.5
vqb  qb     vss  1.5
iqp  qe1    vss  3m
iqn  qe2    vss  2m
vep  ep     vss  1.7
ven  en     vss  1.7
vrf  vref  vss  1.8
xcl  ep     en   vref vss clamp
.ends

.include ../../cells/clamp.spice

.subckt multiplier_quad c b ep en vss
xq1  c      b      ep     vss    npn13G2 Nx=4 le=0.9u we=0.07u
xq2  c      b      ep     vss    npn13G2 Nx=4 le=0.9u we=0.07u
xq3  c      b      en     vss    npn13G2 Nx=4 le=0.9u we=0.07u
xq4  c      b      en     vss    npn13G2 Nx=4 le=0.9u we=0.07u
.ends
