* model test deck
.include model_cell_a.spice
.include model_cell_c.spice
.include model_sources.spice
X1 A 0 cell_a
.end
