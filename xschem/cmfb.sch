v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: common-mode feedback of the OTA outputs} 120 -960 0 0 0.6 0.6 {}
N 120 -800 6060 -800 {lab=vdd}
N 120 40 6060 40 {lab=vss}
N 500 -800 500 -740 {lab=vdd}
N 500 -740 500 -710 {lab=vdd}
N 460 -680 460 -740 {lab=vdd}
N 460 -740 500 -740 {lab=vdd}
N 500 -650 500 -550 {lab=drainp}
N 500 -490 500 -460 {lab=sensep}
N 500 -460 500 -150 {lab=sensep}
N 500 -460 780 -460 {lab=sensep}
N 780 -460 880 -460 {lab=sensep}
N 780 -460 780 -390 {lab=sensep}
N 880 -460 880 -330 {lab=sensep}
N 500 -90 500 40 {lab=vss}
N 500 -680 620 -680 {lab=vss}
N 500 -520 620 -520 {lab=vss}
N 500 -120 620 -120 {lab=vss}
N 620 -680 620 -520 {lab=vss}
N 620 -520 620 -120 {lab=vss}
N 620 -120 620 40 {lab=vss}
N 200 -520 300 -520 {lab=outp}
N 300 -520 460 -520 {lab=outp}
N 300 -520 300 -480 {lab=outp}
N 300 -420 300 40 {lab=vss}
N 400 -120 460 -120 {lab=vbn}
N 780 -330 780 -240 {lab=mid}
N 880 -270 880 -240 {lab=mid}
N 780 -240 880 -240 {lab=mid}
N 880 -240 1000 -240 {lab=mid}
N 1000 -240 1120 -240 {lab=mid}
N 1120 -240 1220 -240 {lab=mid}
N 1120 -270 1120 -240 {lab=mid}
N 1220 -330 1220 -240 {lab=mid}
N 1000 -760 1000 -240 {lab=mid}
N 1000 -760 2900 -760 {lab=mid}
N 2900 -760 2900 -600 {lab=mid}
N 2900 -600 2960 -600 {lab=mid}
N 1120 -460 1120 -330 {lab=sensen}
N 1220 -460 1220 -390 {lab=sensen}
N 1120 -460 1220 -460 {lab=sensen}
N 1220 -460 1500 -460 {lab=sensen}
N 1500 -800 1500 -740 {lab=vdd}
N 1500 -740 1500 -710 {lab=vdd}
N 1540 -680 1540 -740 {lab=vdd}
N 1540 -740 1500 -740 {lab=vdd}
N 1500 -650 1500 -550 {lab=drainn}
N 1500 -490 1500 -460 {lab=sensen}
N 1500 -460 1500 -150 {lab=sensen}
N 1500 -90 1500 40 {lab=vss}
N 1500 -680 1380 -680 {lab=vss}
N 1500 -520 1380 -520 {lab=vss}
N 1500 -120 1380 -120 {lab=vss}
N 1380 -680 1380 -520 {lab=vss}
N 1380 -520 1380 -120 {lab=vss}
N 1380 -120 1380 40 {lab=vss}
N 1540 -520 1900 -520 {lab=outn}
N 1900 -520 1960 -520 {lab=outn}
N 1900 -520 1900 -480 {lab=outn}
N 1900 -420 1900 40 {lab=vss}
N 1540 -120 1580 -120 {lab=vbn}
N 2400 -800 2400 -740 {lab=vdd}
N 2400 -740 2400 -710 {lab=vdd}
N 2360 -680 2360 -740 {lab=vdd}
N 2360 -740 2400 -740 {lab=vdd}
N 2400 -650 2400 -550 {lab=drainr}
N 2400 -490 2400 -430 {lab=ref}
N 2400 -430 2400 -150 {lab=ref}
N 2400 -90 2400 40 {lab=vss}
N 2400 -680 2480 -680 {lab=vss}
N 2400 -520 2480 -520 {lab=vss}
N 2400 -120 2480 -120 {lab=vss}
N 2480 -680 2480 -520 {lab=vss}
N 2480 -520 2480 -120 {lab=vss}
N 2480 -120 2480 40 {lab=vss}
N 2240 -520 2360 -520 {lab=vcm}
N 2320 -120 2360 -120 {lab=vbn}
N 2400 -430 3080 -430 {lab=ref}
N 3080 -430 3080 -600 {lab=ref}
N 3080 -600 3360 -600 {lab=ref}
N 3200 -800 3200 -750 {lab=vdd}
N 3200 -720 3260 -720 {lab=vdd}
N 3260 -720 3260 -800 {lab=vdd}
N 3120 -720 3160 -720 {lab=vbp}
N 3200 -690 3200 -660 {lab=tail}
N 3000 -660 3200 -660 {lab=tail}
N 3200 -660 3440 -660 {lab=tail}
N 3000 -660 3000 -630 {lab=tail}
N 3400 -660 3400 -630 {lab=tail}
N 3000 -600 3040 -600 {lab=tail}
N 3040 -600 3040 -660 {lab=tail}
N 3400 -600 3440 -600 {lab=tail}
N 3440 -600 3440 -660 {lab=tail}
N 3000 -570 3000 -210 {lab=folda}
N 3000 -210 3580 -210 {lab=folda}
N 3580 -210 3900 -210 {lab=folda}
N 3400 -570 3400 -520 {lab=foldb}
N 3400 -520 4300 -520 {lab=foldb}
N 4300 -520 4300 -210 {lab=foldb}
N 4300 -210 4500 -210 {lab=foldb}
N 3610 -640 3580 -640 {lab=folda}
N 3580 -640 3580 -210 {lab=folda}
N 3640 -640 3640 -800 {lab=vdd}
N 3640 -600 3640 -580 {lab=vbpc}
N 3640 -580 3680 -580 {lab=vbpc}
N 3670 -640 4500 -640 {lab=vcmfb}
N 3900 -800 3900 -760 {lab=vdd}
N 3900 -760 3900 -750 {lab=vdd}
N 3860 -760 3900 -760 {lab=vdd}
N 3860 -720 3860 -760 {lab=vdd}
N 3900 -690 3900 -330 {lab=draina}
N 3900 -720 3960 -720 {lab=vss}
N 3960 -720 3960 -300 {lab=vss}
N 3900 -270 3900 -210 {lab=folda}
N 3900 -210 3900 -150 {lab=folda}
N 3900 -90 3900 40 {lab=vss}
N 3900 -300 3960 -300 {lab=vss}
N 3900 -120 3960 -120 {lab=vss}
N 3960 -300 3960 -120 {lab=vss}
N 3960 -120 3960 40 {lab=vss}
N 3820 -300 3860 -300 {lab=vbnc}
N 3820 -120 3860 -120 {lab=nref}
N 4500 -800 4500 -750 {lab=vdd}
N 4500 -720 4440 -720 {lab=vdd}
N 4440 -720 4440 -800 {lab=vdd}
N 4500 -690 4500 -640 {lab=vcmfb}
N 4500 -640 4500 -500 {lab=vcmfb}
N 4500 -500 4500 -330 {lab=vcmfb}
N 4500 -270 4500 -210 {lab=foldb}
N 4500 -210 4500 -150 {lab=foldb}
N 4500 -90 4500 40 {lab=vss}
N 4500 -300 4560 -300 {lab=vss}
N 4500 -120 4560 -120 {lab=vss}
N 4560 -300 4560 -120 {lab=vss}
N 4560 -120 4560 40 {lab=vss}
N 4420 -300 4460 -300 {lab=vbnc}
N 4420 -120 4460 -120 {lab=nref}
N 4540 -720 4620 -720 {lab=gate}
N 4620 -720 4860 -720 {lab=gate}
N 4620 -720 4620 -590 {lab=gate}
N 4860 -720 4860 -690 {lab=gate}
N 4860 -630 4860 -600 {lab=diode}
N 4860 -600 5300 -600 {lab=diode}
N 4620 -530 4620 -500 {lab=vcmfb}
N 4500 -500 4620 -500 {lab=vcmfb}
N 4620 -500 5000 -500 {lab=vcmfb}
N 5000 -500 5100 -500 {lab=vcmfb}
N 5000 -500 5000 -450 {lab=vcmfb}
N 5000 -390 5000 40 {lab=vss}
N 5300 -800 5300 -750 {lab=vdd}
N 5300 -720 5240 -720 {lab=vdd}
N 5240 -720 5240 -800 {lab=vdd}
N 5340 -720 5380 -720 {lab=diode}
N 5380 -720 5380 -660 {lab=diode}
N 5380 -660 5300 -660 {lab=diode}
N 5300 -690 5300 -660 {lab=diode}
N 5300 -660 5300 -600 {lab=diode}
N 5300 -600 5300 -330 {lab=diode}
N 5300 -270 5300 -150 {lab=foldq}
N 5300 -90 5300 40 {lab=vss}
N 5300 -300 5360 -300 {lab=vss}
N 5300 -120 5360 -120 {lab=vss}
N 5360 -300 5360 -120 {lab=vss}
N 5360 -120 5360 40 {lab=vss}
N 5220 -300 5260 -300 {lab=vbnc}
N 5220 -120 5260 -120 {lab=nref}
N 6000 -800 6000 -750 {lab=vdd}
N 6000 -720 6060 -720 {lab=vdd}
N 6060 -720 6060 -800 {lab=vdd}
N 5920 -720 5960 -720 {lab=vbp}
N 6000 -690 6000 -500 {lab=nref}
N 6000 -500 6000 -330 {lab=nref}
N 5960 -120 5840 -120 {lab=nref}
N 5840 -120 5840 -500 {lab=nref}
N 5840 -500 6000 -500 {lab=nref}
N 6000 -270 6000 -150 {lab=nbot}
N 6000 -90 6000 40 {lab=vss}
N 6000 -300 6060 -300 {lab=vss}
N 6000 -120 6060 -120 {lab=vss}
N 6060 -300 6060 -120 {lab=vss}
N 6060 -120 6060 40 {lab=vss}
N 5940 -300 5960 -300 {lab=vbnc}
C {iopin.sym} 120 -800 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 120 40 0 1 {name=p_vss lab=vss}
C {iopin.sym} 200 -520 0 1 {name=p_outp lab=outp}
C {iopin.sym} 1960 -520 0 0 {name=p_outn lab=outn}
C {iopin.sym} 2240 -520 0 1 {name=p_vcm lab=vcm}
C {iopin.sym} 5100 -500 0 0 {name=p_vcmfb lab=vcmfb}
C {iopin.sym} 400 -120 0 1 {name=p_vbn lab=vbn}
C {iopin.sym} 5920 -720 0 1 {name=p_vbp lab=vbp}
C {iopin.sym} 3820 -300 0 1 {name=p_vbnc lab=vbnc}
C {iopin.sym} 3680 -580 0 0 {name=p_vbpc lab=vbpc}
C {lab_pin.sym} 1580 -120 0 1 {name=l_vbn_sn lab=vbn}
C {lab_pin.sym} 2320 -120 0 0 {name=l_vbn_sr lab=vbn}
C {lab_pin.sym} 3120 -720 0 0 {name=l_vbp_t lab=vbp}
C {lab_pin.sym} 4420 -300 0 0 {name=l_vbnc_cfb lab=vbnc}
C {lab_pin.sym} 5220 -300 0 0 {name=l_vbnc_cq lab=vbnc}
C {lab_pin.sym} 5940 -300 0 0 {name=l_vbnc_bc lab=vbnc}
C {lab_pin.sym} 3820 -120 0 0 {name=l_nref_sfa lab=nref}
C {lab_pin.sym} 4420 -120 0 0 {name=l_nref_sfb lab=nref}
C {lab_pin.sym} 5220 -120 0 0 {name=l_nref_sq lab=nref}
C {lab_wire.sym} 500 -645 3 0 {name=l_drainp lab=drainp}
C {lab_wire.sym} 1500 -645 3 0 {name=l_drainn lab=drainn}
C {lab_wire.sym} 3900 -450 3 0 {name=l_draina lab=draina}
C {lab_wire.sym} 2400 -645 3 0 {name=l_drainr lab=drainr}
C {lab_wire.sym} 500 -450 3 0 {name=l_sensep lab=sensep}
C {lab_wire.sym} 1500 -450 3 0 {name=l_sensen lab=sensen}
C {lab_wire.sym} 2760 -430 0 0 {name=l_ref lab=ref}
C {lab_wire.sym} 1900 -760 0 0 {name=l_mid lab=mid}
C {lab_wire.sym} 3120 -660 0 0 {name=l_tail lab=tail}
C {lab_wire.sym} 3300 -210 0 0 {name=l_folda lab=folda}
C {lab_wire.sym} 4100 -520 0 0 {name=l_foldb lab=foldb}
C {lab_wire.sym} 4780 -720 0 0 {name=l_gate lab=gate}
C {lab_wire.sym} 5100 -600 0 0 {name=l_diode lab=diode}
C {lab_wire.sym} 5300 -265 3 0 {name=l_foldq lab=foldq}
C {lab_wire.sym} 6000 -560 3 0 {name=l_nref lab=nref}
C {lab_wire.sym} 6000 -265 3 0 {name=l_nbot lab=nbot}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -680 0 0 {name=casp model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {gate-drain under 3.3 V} 180 -695 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -520 0 0 {name=fp model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {small, few fF on outp} 180 -575 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -120 0 0 {name=sp model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=1}
T {12 uA, 5/4 vbn unit} 180 -135 0 1 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 -450 0 0 {name=cw_outp model=cparasitic spiceprefix=X C=5f}
T {wire load} 315 -405 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 780 -360 0 1 {name=rp model=rppd spiceprefix=X w=1u l=77u b=0 m=1 body=vss}
T {20 kOhm, 2 uA at full swing} 860 -500 0 1 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 880 -300 0 0 {name=cp model=cap_cmim spiceprefix=X w=10u l=10u m=1}
T {rppd pole out of the loop} 980 -215 0 1 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1220 -360 0 0 {name=rn model=rppd spiceprefix=X w=1u l=77u b=0 m=1 body=vss}
T {20 kOhm, 2 uA at full swing} 1140 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -300 0 1 {name=cn model=cap_cmim spiceprefix=X w=10u l=10u m=1}
T {rppd pole out of the loop} 1020 -215 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -680 0 1 {name=casn model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {gate-drain under 3.3 V} 1600 -695 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -520 0 1 {name=fn model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {small, few fF on outn} 1600 -575 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -120 0 1 {name=sn model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=1}
T {12 uA, 5/4 vbn unit} 1660 -135 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -450 0 0 {name=cw_outn model=cparasitic spiceprefix=X C=5f}
T {wire load} 1915 -405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -680 0 0 {name=casr model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {copy of casp} 2500 -695 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -520 0 0 {name=fr model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {copy of fp, shift cancels} 2500 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -120 0 0 {name=sr model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=1}
T {copy of sp} 2500 -135 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -720 0 0 {name=t model=sg13_hv_pmos spiceprefix=X w=24u l=1u ng=6 m=1}
T {6 vbp units, 33 uA a side} 3280 -735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -600 0 0 {name=pa model=sg13_hv_pmos spiceprefix=X w=60u l=0.5u ng=6 m=1}
T {wide, gm/Id near 12} 2980 -555 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -600 0 0 {name=pb model=sg13_hv_pmos spiceprefix=X w=60u l=0.5u ng=6 m=1}
T {wide, gm/Id near 12} 3380 -555 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -620 3 0 {name=clamp model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=2 m=1}
T {limits vcmfb wind-up} 3680 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -720 0 0 {name=da model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
T {copy of casp, takes 1.3 V off cfa} 3990 -775 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -300 0 0 {name=cfa model=sg13_hv_nmos spiceprefix=X w=24u l=0.5u ng=4 m=1}
T {48 uA, density of cfb} 3980 -315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -120 0 0 {name=sfa model=sg13_hv_nmos spiceprefix=X w=28u l=1u ng=7 m=1}
T {7 units, above the tail} 3980 -135 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4520 -720 0 1 {name=d model=sg13_hv_pmos spiceprefix=X w=6u l=1u ng=3 m=1}
T {gm/Id near 3, sets the loop gain} 4420 -680 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 -300 0 0 {name=cfb model=sg13_hv_nmos spiceprefix=X w=18u l=0.5u ng=3 m=1}
T {three times cq} 4580 -315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 -120 0 0 {name=sfb model=sg13_hv_nmos spiceprefix=X w=24u l=1u ng=6 m=1}
T {6 units, 70 uA} 4580 -135 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4620 -560 2 0 {name=ccd model=cap_cmim spiceprefix=X w=18u l=18u m=1}
T {diode above about 3 MHz} 4640 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4860 -660 0 0 {name=rcd model=rppd spiceprefix=X w=0.5u l=150u b=0 m=1 body=vss}
T {DC from dq, 3 MHz corner} 4980 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5000 -420 0 0 {name=cw_vcmfb model=cparasitic spiceprefix=X C=15f}
T {wire load} 5015 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5320 -720 0 1 {name=dq model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
T {one third of d} 5400 -735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 -300 0 0 {name=cq model=sg13_hv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1}
T {cascoded like the folds} 5380 -315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 -120 0 0 {name=sq model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
T {one sink unit} 5380 -135 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5980 -720 0 0 {name=bp model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1}
T {one vbp unit, tracks the tail} 6080 -735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 -300 0 0 {name=bc model=sg13_hv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1}
T {density of cfb, nbot at fold level} 6080 -315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 -120 0 0 {name=bs model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
T {sink unit, 10 uA} 6080 -135 0 0 0.25 0.25 {}
