* model_gain: open-loop gain of the OTA by the ota_gain method, into two loads

.include benches/model_ota.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5

* open-loop gain by the ota_gain method into 1 pF (copy a) and 2 pF (copy b);
* the sources at the gates and outputs are 0 V and read the currents
xota_a vdd 0 vcmpin a_gp a_gn a_op a_on model_ota
vgate_ap a_inp a_gp 0
vgate_an a_inn a_gn 0
vout_ap a_op a_lp 0
vout_an a_on a_ln 0
vtest_an a_ln a_fbn dc 0 ac 0.5
vtest_ap a_lp a_fbp dc 0 ac -0.5
xfb_ap a_fbn a_inp 0 feedback
xfb_an a_fbp a_inn 0 feedback
cpd_ap a_pdp 0 1p
cpd_an a_pdn 0 1p
rpd_ap a_pdp a_inp 50
rpd_an a_pdn a_inn 50
cload_ap a_lp 0 1p
cload_an a_ln 0 1p

xota_b vdd 0 vcmpin b_gp b_gn b_op b_on model_ota
vgate_bp b_inp b_gp 0
vgate_bn b_inn b_gn 0
vout_bp b_op b_lp 0
vout_bn b_on b_ln 0
vtest_bn b_ln b_fbn dc 0 ac 0.5
vtest_bp b_lp b_fbp dc 0 ac -0.5
xfb_bp b_fbn b_inp 0 feedback
xfb_bn b_fbp b_inn 0 feedback
cpd_bp b_pdp 0 1p
cpd_bn b_pdn 0 1p
rpd_bp b_pdp b_inp 50
rpd_bn b_pdn b_inn 50
cload_bp b_lp 0 2p
cload_bn b_ln 0 2p
