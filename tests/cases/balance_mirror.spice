* balance_mirror, extracted-netlist form for the balance tests
.subckt balance_mirror CA CB BA BB E VSS
Xqa CA BA E VSS npn13g2 nx=3
Xqb CB BB E VSS npn13g2 nx=3
Cw0 CA BA 1.0e-15
Cw1 CB BB 1.0e-15
Cw2 CA BB 2e-16
Cw3 CB BA 5e-16
.ends balance_mirror
