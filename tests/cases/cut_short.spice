* a netlist cut off inside its subcircuit
.subckt pair ca ba vss
X0 ca ba a_1# vss npn13g2 le=70n we=0.9u
