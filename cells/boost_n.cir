* boost_n: gain booster of the NMOS cascodes
.subckt boost_n vdd vss in ref out vbn vbp vbnc vbpc

* tail source
* 4 units, 40 uA
xtail tail vbp vdd vdd sg13_hv_pmos w=32u l=1u ng=4

* input pair
* 20 uA each, gm near 205 uS sets the unity-gain frequency with the output load
xin fold_out in tail vdd sg13_hv_pmos w=20u l=0.45u ng=4
xref fold_mirror ref tail vdd sg13_hv_pmos w=20u l=0.45u ng=4

* folding sinks
* 4 units, 40 uA, leaves about 20 uA for each cascode branch
xsink_out fold_out vbn vss vss sg13_hv_nmos w=16u l=1u ng=4
xsink_mirror fold_mirror vbn vss vss sg13_hv_nmos w=16u l=1u ng=4

* NMOS cascodes
* short and narrow to keep the fold pole above 600 MHz
xncas_out out vbnc fold_out vss sg13_hv_nmos w=8u l=0.5u ng=2
xncas_mirror mirror vbnc fold_mirror vss sg13_hv_nmos w=8u l=0.5u ng=2

* PMOS cascode mirror
* Keep the mirror devices small, because their gate load sets the mirror pole.
xtop_out top_out mirror vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xtop_mirror top_mirror mirror vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xpcas_out out vbpc top_out vdd sg13_hv_pmos w=16u l=0.5u ng=2
xpcas_mirror mirror vbpc top_mirror vdd sg13_hv_pmos w=16u l=0.5u ng=2

* output load
* about 90 fF, places the unity-gain frequency near 245 MHz with the cascode gate
xcomp out vss cap_cmim w=7.7u l=7.7u

* wire loads, sense and gate lines to the core
xcw_in in vss cparasitic c=5f
xcw_out out vss cparasitic c=5f
.ends
