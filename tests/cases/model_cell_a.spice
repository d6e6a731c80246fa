* model test cell: one that the netlist defines
.subckt cell_a A B
R1 A B 1k
.ends cell_a
