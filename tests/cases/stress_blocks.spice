* stress_blocks: two instances of one stage beside a device of the top
.subckt stage vdd vss in out
xn out in vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xp out out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
.ends
.subckt chain vdd vss in out
xfirst vdd vss in mid stage
xsecond vdd vss mid out stage
xload out in vss vss sg13_hv_nmos w=1u l=0.5u ng=1
.ends
