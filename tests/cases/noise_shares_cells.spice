* extracted ota_amp with one device of each group
.subckt ota_amp vdd vss inp inn outp outn vbn vbp vbnc vbpc vcmfb vrefn_p vrefn_n vrefp_p vrefp_n
X0 sp_p vbp vdd vdd sg13_hv_pmos w=10u l=1u
X1 sn_n inp xcore_tail vss sg13_hv_nmos w=4u l=0.5u
X2 outp gn_p sn_p vss sg13_hv_nmos w=5u l=0.5u
X3 xcore_tail vbn vss vss sg13_hv_nmos w=10u l=1u
X4 xcore_tail vss xcore_tail vss sg13_hv_nmos w=4u l=0.5u
X5 xncas_p_fold_out sn_p xncas_p_tail vdd sg13_hv_pmos w=5u l=0.45u
X6 gp_p vss cap_cmim l=4.5u w=4.5u
.ends
