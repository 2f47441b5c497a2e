* model_noise: input-referred noise of the OTA with cmfb and bias

.include benches/model_ota.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5

* closed loop with noiseless feedback and photodiode resistors, so that only
* the amplifier's own noise is referred to the source in series with one gate
xota_n vdd 0 vcmpin n_gp n_gn n_op n_on model_ota
vnoise n_inp n_gp dc 0 ac 1
rfb_np n_on n_inp 10.4k noisy=0
rfb_nn n_op n_gn 10.4k noisy=0
cfb_np n_on n_inp 0.33p
cfb_nn n_op n_gn 0.33p
cpd_np n_pdp 0 1p
cpd_nn n_pdn 0 1p
rpd_np n_pdp n_inp 50 noisy=0
rpd_nn n_pdn n_gn 50 noisy=0
cload_np n_op 0 1p
cload_nn n_on 0 1p
