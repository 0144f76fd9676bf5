* balance_garbled, extracted-netlist form for the balance tests
.subckt balance_garbled CA CB BA BB E VSS
Xqa CA BA E VSS npn13g2 nx=3
Xqb CB BB E VSS npn13g2 nx=3
Cw0 CA VSS 1.0e-15
Cw1 CB VSS 1.0f
.ends balance_garbled
