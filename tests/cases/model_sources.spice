* model test sources: no subcircuit
V1 A 0 1
