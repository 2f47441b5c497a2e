* model_flatten_top: test deck for the include expansion
.include tests/cases/model_flatten_cells.spice
.include tests/cases/model_flatten_cells.spice
xtop a b kept
.end
