* model_flatten_cells: a cell the netlist holds and one it does not
.subckt dropped a b
r1 a b 1k
+ tc1=0
.ends
.subckt kept a b
r1 a b 2k
.ends
