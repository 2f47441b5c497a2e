* model_branch: the second-range branch alone

.include spice/tia_amp.spice

vdd vdd 0 {vdd}

* branch alone, both ends at 1.5 V, gate high (copies h) and low (copies l),
* driven from the output end (o) and from the summing-node end (i)
vho_drive ho_out 0 dc 1.5 ac 1
vho_hold ho_in 0 dc 1.5
xbr_ho ho_out ho_in vdd 0 feedback_range
vhi_hold hi_out 0 dc 1.5
vhi_drive hi_in 0 dc 1.5 ac 1
xbr_hi hi_out hi_in vdd 0 feedback_range
vlo_drive lo_out 0 dc 1.5 ac 1
vlo_hold lo_in 0 dc 1.5
xbr_lo lo_out lo_in 0 0 feedback_range
vli_hold li_out 0 dc 1.5
vli_drive li_in 0 dc 1.5 ac 1
xbr_li li_out li_in 0 0 feedback_range
