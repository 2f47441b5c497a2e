* cm_loop: common-mode loop gain by Tian's method at the probe between cmfb and the loads

.include benches/probed.spice
.param range_on=0

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 {range_on * vddl}
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend_probed

.control
set num_threads=1

foreach range 0 1
    alterparam range_on = $range
    reset

    * voltage injection
    alter @v.xfe.xdut.xota.vprobe_cm[acmag] = 1
    alter @i.xfe.xdut.xota.iprobe_cm[acmag] = 0
    ac dec 20 10k 10g
    let probe_b = -i(v.xfe.xdut.xota.vprobe_cm)
    let probe_d = v(xfe.xdut.xota.vcmfb)
    set voltage_plot = $curplot

    * current injection, from a fresh circuit, because a second operating-point
    * solve that starts from the first one can fail; reset also clears the alters
    reset
    alter @v.xfe.xdut.xota.vprobe_cm[acmag] = 0
    alter @i.xfe.xdut.xota.iprobe_cm[acmag] = 1
    ac dec 20 10k 10g
    let probe_a = -i(v.xfe.xdut.xota.vprobe_cm)
    let probe_c = v(xfe.xdut.xota.vcmfb)
    let probe_b = {$voltage_plot}.probe_b
    let probe_d = {$voltage_plot}.probe_d
    if $range = 0
        wrdata cm_loop.txt probe_a probe_b probe_c probe_d
    else
        wrdata cm_loop_range2.txt probe_a probe_b probe_c probe_d
    end
end
.endc
.end
