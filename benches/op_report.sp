* op_report: device headroom and gate voltage after a settled transient

.include benches/frontend.spice
.include build/op_saves.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend
iph pdn pdp dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 2u 0 5n
wrdata op_report.txt all
.endc
.end
