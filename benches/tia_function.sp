* tia_function: range changes with the controller acting

.include spice/tia.spice
.include benches/stimulus.spice
.option reltol=1e-4 vntol=1e-7 method=gear

vdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vcm vcmpin 0 {vcm_voltage}
ibias vdd ibias 10u
ribias vdd ibias 10meg
xdut vdd 0 inp inn outp outn vcm ibias vddl clk rst_n range_sel data_valid tia

* photodiodes, balanced photocurrent throughout
iph pdn pdp dc {function_current}
cpd_p pdp 0 1p
cpd_n pdn 0 1p
rpd_p pdp inp 50
rpd_n pdn inn 50
rvcm vcmpin vcm 1k
cload_p outp 0 1p
cload_n outn 0 1p

* bias reference's compliance and first guesses at the pins, as in benches/frontend.spice
dcompliance ibias vdd dcompliance
.model dcompliance d
.nodeset v(ibias)=0.9 v(inp)=1.5 v(inn)=1.5 v(outp)=1.5 v(outn)=1.5

* 100 MHz clock, reset released at 100 ns, range_sel off the clock edges
vclk clk_source 0 pulse(0 {vddl} 5n 1n 1n 4n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 101n {vddl})
rrst rst_source rst_n 50
vsel sel_source 0 pwl(0 0 403n 0 404n {vddl} 807n {vddl} 808n 0)
rsel sel_source range_sel 50

.control
set num_threads=1
tran 0.1n 1.2u 0 0.2n
let vd = v(outp) - v(outn)
wrdata tia_function.txt vd v(xdut.range) v(data_valid) v(vddl) v(rst_n)
rusage everything
.endc
.end
