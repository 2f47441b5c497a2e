* tia: amplifier and range controller

.include spice/tia_amp.spice
.include build/logic/range_ctrl.spice

.subckt tia vdd vss inp inn outp outn vcm ibias vddl clk rst_n range_sel data_valid
xamp vdd vss inp inn outp outn vcm ibias vddl range tia_amp
xctrl vddl vss clk rst_n range_sel range data_valid range_ctrl
.ends
