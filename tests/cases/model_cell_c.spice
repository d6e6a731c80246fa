* model test cell: one that the netlist does not define
.subckt cell_c A B
R1 A B 3k
.ends cell_c
