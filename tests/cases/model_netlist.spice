* model test netlist: two subcircuits, as a corner's netlist holds them
.subckt cell_a A B
R1 A B 1k
.ends cell_a
.SUBCKT cell_b A B
R1 A B 2k
.ends cell_b
