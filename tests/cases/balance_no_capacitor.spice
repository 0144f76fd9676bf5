* balance_no_capacitor, extracted-netlist form for the balance tests
.subckt balance_no_capacitor CA CB BA BB E VSS
Xqa CA BA E VSS npn13g2 nx=3
Xqb CB BB E VSS npn13g2 nx=3
.ends balance_no_capacitor
