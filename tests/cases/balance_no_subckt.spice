* balance_no_subckt, capacitors without a subcircuit
Cw0 CA VSS 1e-15
Cw1 CB VSS 1e-15
