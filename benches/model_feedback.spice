* model_feedback: the feedback network alone

.include spice/tia_amp.spice

* feedback network alone, both ends at 1.5 V, driven from the output end
* (copy fo) and from the summing-node end (copy fi)
vfo_drive fo_out 0 dc 1.5 ac 1
vfo_hold fo_in 0 dc 1.5
xfb_fo fo_out fo_in 0 feedback
vfi_hold fi_out 0 dc 1.5
vfi_drive fi_in 0 dc 1.5 ac 1
xfb_fi fi_out fi_in 0 feedback
