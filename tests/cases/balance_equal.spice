* balance_equal, extracted-netlist form for the balance tests
.subckt balance_equal CA CB BA BB E VSS
Xqa CA BA E VSS npn13g2 nx=3
Xqb CB BB E VSS npn13g2 nx=3
Cw0 CA VSS 1.5e-15
Cw1 CB VSS 1.5e-15
Cw2 BA E 5e-16
Cw3 BB E 5e-16
Cw4 CA CB 2e-17
.ends balance_equal
