* balance_inside, extracted-netlist form for the balance tests
.subckt balance_inside CA CB BA BB E VSS
Xqa CA BA E VSS npn13g2 nx=3
Xqb CB BB E VSS npn13g2 nx=3
Cw0 CA VSS 1.0e-15
Cw1 CB VSS 1.0199e-15
Cw2 BA E 5e-16
Cw3 BB E 5e-16
.ends balance_inside
