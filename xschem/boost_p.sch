v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boost_p: typed out by xschem/gen_schematic.tcl from cells/boost_p.cir; edit that file, not this one} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -120 -60 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -120 -40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -120 -20 0 0 {name=p_in lab=in}
C {iopin.sym} -120 0 0 0 {name=p_ref lab=ref}
C {iopin.sym} -120 20 0 0 {name=p_out lab=out}
C {iopin.sym} -120 40 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -120 60 0 0 {name=p_vbp lab=vbp}
C {iopin.sym} -120 80 0 0 {name=p_vbnc lab=vbnc}
C {iopin.sym} -120 100 0 0 {name=p_vbpc lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=tail model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l_tail_d lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l_tail_g lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l_tail_s lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_tail_b lab=vss}
T {tail, 2 units for 20 uA} 330 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=in model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l_in_d lab=fold_out}
C {lab_pin.sym} 880 0 0 0 {name=l_in_g lab=in}
C {lab_pin.sym} 920 30 0 0 {name=l_in_s lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l_in_b lab=vss}
T {input pair, 10 uA each near weak inversion (gm/Id about 20)} 1030 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=ref model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l_ref_d lab=fold_diode}
C {lab_pin.sym} 1580 0 0 0 {name=l_ref_g lab=ref}
C {lab_pin.sym} 1620 30 0 0 {name=l_ref_s lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l_ref_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=sout model=sg13_hv_pmos spiceprefix=X w=24u l=1u ng=4 m=1 as=6.36e-12 ad=4.56e-12 ps=3.812e-05 pd=2.552e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 0 {name=l_sout_d lab=fold_out}
C {lab_pin.sym} 180 200 0 0 {name=l_sout_g lab=vbp}
C {lab_pin.sym} 220 170 0 0 {name=l_sout_s lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l_sout_b lab=vdd}
T {folding sources, 3 units each, so 20 uA flows into each fold} 330 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=sdiode model=sg13_hv_pmos spiceprefix=X w=24u l=1u ng=4 m=1 as=6.36e-12 ad=4.56e-12 ps=3.812e-05 pd=2.552e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 230 0 0 {name=l_sdiode_d lab=fold_diode}
C {lab_pin.sym} 880 200 0 0 {name=l_sdiode_g lab=vbp}
C {lab_pin.sym} 920 170 0 0 {name=l_sdiode_s lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l_sdiode_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=cpout model=sg13_hv_pmos spiceprefix=X w=16u l=0.45u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 230 0 0 {name=l_cpout_d lab=out}
C {lab_pin.sym} 1580 200 0 0 {name=l_cpout_g lab=vbpc}
C {lab_pin.sym} 1620 170 0 0 {name=l_cpout_s lab=fold_out}
C {lab_pin.sym} 1620 200 0 0 {name=l_cpout_b lab=vdd}
T {PMOS cascodes, short and narrow to keep the fold node pole near 800 MHz} 1730 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=cpdiode model=sg13_hv_pmos spiceprefix=X w=16u l=0.45u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 0 {name=l_cpdiode_d lab=diode}
C {lab_pin.sym} 180 400 0 0 {name=l_cpdiode_g lab=vbpc}
C {lab_pin.sym} 220 370 0 0 {name=l_cpdiode_s lab=fold_diode}
C {lab_pin.sym} 220 400 0 0 {name=l_cpdiode_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=cnout model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 370 0 0 {name=l_cnout_d lab=out}
C {lab_pin.sym} 880 400 0 0 {name=l_cnout_g lab=vbnc}
C {lab_pin.sym} 920 430 0 0 {name=l_cnout_s lab=mirror_out}
C {lab_pin.sym} 920 400 0 0 {name=l_cnout_b lab=vss}
T {NMOS cascodes at vbnc, about 0.3 V across the mirror} 1030 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=cndiode model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 0 {name=l_cndiode_d lab=diode}
C {lab_pin.sym} 1580 400 0 0 {name=l_cndiode_g lab=vbnc}
C {lab_pin.sym} 1620 430 0 0 {name=l_cndiode_s lab=mirror_diode}
C {lab_pin.sym} 1620 400 0 0 {name=l_cndiode_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=mout model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l_mout_d lab=mirror_out}
C {lab_pin.sym} 180 600 0 0 {name=l_mout_g lab=diode}
C {lab_pin.sym} 220 630 0 0 {name=l_mout_s lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l_mout_b lab=vss}
T {mirror, kept small because its pole sits near 400 MHz in the signal path} 330 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=mdiode model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 570 0 0 {name=l_mdiode_d lab=mirror_diode}
C {lab_pin.sym} 880 600 0 0 {name=l_mdiode_g lab=diode}
C {lab_pin.sym} 920 630 0 0 {name=l_mdiode_s lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l_mdiode_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=comp model=cap_cmim spiceprefix=X w=4.5u l=4.5u m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l_comp_c0 lab=out}
C {lab_pin.sym} 1600 630 0 0 {name=l_comp_c1 lab=vss}
T {output compensation, about 30 fF to set the unity gain near 290 MHz} 1730 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=cw_in model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 200 770 0 0 {name=l_cw_in_c0 lab=in}
C {lab_pin.sym} 200 830 0 0 {name=l_cw_in_c1 lab=vss}
T {wire loads, sense and gate lines to the core} 330 770 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=cw_out model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 900 770 0 0 {name=l_cw_out_c0 lab=out}
C {lab_pin.sym} 900 830 0 0 {name=l_cw_out_c1 lab=vss}
