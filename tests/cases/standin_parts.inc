* ==============================================================================
* standin_parts.inc          stand-in sub-cells of the mixer
* ==============================================================================

.subckt standin_quad OUTP OUTN LOP LON EP EN VSS
xq1   OUTP  LOP   EP    VSS   npn13G2 Nx=4 le=0.9u we=0.07u
xq2   OUTN  LON   EP    VSS   npn13G2 Nx=4 le=0.9u we=0.07u
xq3   OUTP  LON   EN    VSS   npn13G2 Nx=4 le=0.9u we=0.07u
xq4   OUTN  LOP   EN    VSS   npn13G2 Nx=4 le=0.9u we=0.07u
.ends standin_quad

.subckt standin_lo QP QN VDD VSS
xq1   QN    BP    EB    VSS   npn13G2 Nx=3 le=0.9u we=0.07u
xq2   QP    BN    EB    VSS   npn13G2 Nx=3 le=0.9u we=0.07u
veb   EB    VSS   {lo_e}
vbp   BP    VSS   {lo_bp}
vbn   BN    VSS   {lo_bn}
vcm   CM    VSS   3.0
xnt   VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
.ends standin_lo

.subckt standin_gm VDD VSS
xn1   VDD   VSS   standin_n1
xp1   VDD   VSS   standin_p1
xaux  VDD   VSS   standin_aux
xsh   VDD   VSS   standin_shift
xn2   VDD   VSS   standin_n2
xp3   VDD   VSS   standin_p3
xeat  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
xnrp  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
.ends standin_gm

.subckt standin_n2 VDD VSS
xna1  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
.ends standin_n2

.subckt standin_p3 VDD VSS
xpa1  VDD   VDD   VDD   VDD   sg13_hv_pmos w=5u l=1u ng=1
.ends standin_p3

.subckt standin_n1 VDD VSS
xn1p  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
.ends standin_n1

.subckt standin_p1 VDD VSS
xp1p  VDD   VDD   VDD   VDD   sg13_hv_pmos w=5u l=1u ng=1
.ends standin_p1

.subckt standin_aux VDD VSS
xauxp VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
.ends standin_aux

.subckt standin_shift VDD VSS
xishp VDD   VDD   VDD   VDD   sg13_hv_pmos w=5u l=1u ng=1
.ends standin_shift

.subckt standin_bias VDD VSS
xna   VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
xnb   VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
xno1  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
xno2  VSS   VSS   VSS   VSS   sg13_hv_nmos w=5u l=1u ng=1
xsu   VDD   VDD   VDD   VDD   sg13_hv_pmos w=5u l=1u ng=1
xpo1  VDD   VDD   VDD   VDD   sg13_hv_pmos w=5u l=1u ng=1
xpo2  VDD   VDD   VDD   VDD   sg13_hv_pmos w=5u l=1u ng=1
xpo3  VDD   VDD   VDD   VDD   sg13_hv_pmos w=5u l=1u ng=1
.ends standin_bias
