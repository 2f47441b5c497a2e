* boost_p: gain booster of the PMOS cascodes
.subckt boost_p vdd vss in ref out vbn vbp vbnc vbpc

* tail, 2 units for 20 uA
xtail tail vbn vss vss sg13_hv_nmos w=8u l=1u ng=2

* input pair, 10 uA each near weak inversion (gm/Id about 20)
xin fold_out in tail vss sg13_hv_nmos w=16u l=0.5u ng=4
xref fold_diode ref tail vss sg13_hv_nmos w=16u l=0.5u ng=4

* folding sources, 3 units each, so 20 uA flows into each fold
xsout fold_out vbp vdd vdd sg13_hv_pmos w=24u l=1u ng=4
xsdiode fold_diode vbp vdd vdd sg13_hv_pmos w=24u l=1u ng=4

* PMOS cascodes, short and narrow to keep the fold node pole near 800 MHz
xcpout out vbpc fold_out vdd sg13_hv_pmos w=16u l=0.45u ng=4
xcpdiode diode vbpc fold_diode vdd sg13_hv_pmos w=16u l=0.45u ng=4

* NMOS cascodes at vbnc, about 0.3 V across the mirror
xcnout out vbnc mirror_out vss sg13_hv_nmos w=16u l=0.5u ng=4
xcndiode diode vbnc mirror_diode vss sg13_hv_nmos w=16u l=0.5u ng=4

* mirror, kept small because its pole sits near 400 MHz in the signal path
xmout mirror_out diode vss vss sg13_hv_nmos w=4u l=0.5u ng=1
xmdiode mirror_diode diode vss vss sg13_hv_nmos w=4u l=0.5u ng=1

* output compensation, about 30 fF to set the unity gain near 290 MHz
xcomp out vss cap_cmim w=4.5u l=4.5u

* wire loads, sense and gate lines to the core
xcw_in in vss cparasitic c=5f
xcw_out out vss cparasitic c=5f
.ends
