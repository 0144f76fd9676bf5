* ==============================================================================
* quad_routes.sp          quad leak with the hand-estimated route resistance
* ==============================================================================

* The extraction gives npn13G2 wiring no resistance, so the hand estimate of
* each emitter route, from the port to its device, is put in series here.
.param route_ep = 2.24
.param route_en = 0.95

.subckt quad outp outn lop lon ep en vss
xq1 outp lop e1 vss npn13G2 Nx=4 le=0.9u we=0.07u
xq2 outn lon e2 vss npn13G2 Nx=4 le=0.9u we=0.07u
xq3 outp lon e3 vss npn13G2 Nx=4 le=0.9u we=0.07u
xq4 outn lop e4 vss npn13G2 Nx=4 le=0.9u we=0.07u
r1  e1   ep  {route_ep}
r2  e2   ep  {route_ep}
r3  e3   en  {route_en}
r4  e4   en  {route_en}
.ends

.include ../benches/quad_leak.sp
