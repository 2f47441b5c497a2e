* ota_amp: telescopic core with four gain-boosted cascodes

.subckt ota_amp vdd vss inp inn outp outn vbn vbp vbnc vbpc vcmfb vrefn_p vrefn_n vrefp_p vrefp_n
xcore vdd vss inp inn outp outn vbn vbp vcmfb sn_p sn_n gn_p gn_n sp_p sp_n gp_p gp_n ota_core

* NMOS cascode boosters
xncas_p vdd vss sn_p vrefn_p gn_p vbn vbp vbnc vbpc boost_n
xncas_n vdd vss sn_n vrefn_n gn_n vbn vbp vbnc vbpc boost_n

* PMOS cascode boosters
xpcas_p vdd vss sp_p vrefp_p gp_p vbn vbp vbnc vbpc boost_p
xpcas_n vdd vss sp_n vrefp_n gp_n vbn vbp vbnc vbpc boost_p
.ends
