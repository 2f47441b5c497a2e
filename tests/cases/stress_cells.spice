* stress_cells: two levels of hierarchy for the stress report tests
.subckt pair vdd vss in out
xa out in mid vss sg13_hv_nmos w=1u l=0.5u ng=1
xb mid bias vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xp out out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
rb bias vss 1k
.ends
.subckt top vdd vss in out
xhalf vdd vss in out pair
.ends
