* balance_order_a, extracted-netlist form for the balance tests
.subckt balance_order_a CA CB BA BB E VSS
Xqa CA BA E VSS npn13g2 nx=3
Xqb CB BB E VSS npn13g2 nx=3
Cw0 CA VSS 1.05e-15
Cw1 CB VSS 1.0e-15
Cw2 BA E 1.0e-15
Cw3 BB E 1.03e-15
.ends balance_order_a
