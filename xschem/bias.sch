v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: typed out by xschem/gen_schematic.tcl from cells/bias.cir; edit that file, not this one} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -120 -60 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -120 -40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -120 -20 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -120 0 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} -120 20 0 0 {name=p_vbnc lab=vbnc}
C {iopin.sym} -120 40 0 0 {name=p_vbp lab=vbp}
C {iopin.sym} -120 60 0 0 {name=p_vbpc lab=vbpc}
C {iopin.sym} -120 80 0 0 {name=p_vrefn lab=vrefn}
C {iopin.sym} -120 100 0 0 {name=p_vrefp lab=vrefp}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN0_d lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l_MN0_g lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l_MN0_s lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_MN0_b lab=vss}
T {NMOS unit, 10 uA at 2.5 uA/um} 330 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l_MN1_d lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l_MN1_g lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l_MN1_b lab=vss}
T {mirror into the PMOS unit} 1030 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 30 0 0 {name=l_MP1_d lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l_MP1_g lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l_MP1_b lab=vdd}
T {PMOS unit, 10 uA at 1.25 uA/um} 1730 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 0 {name=l_MP2_d lab=vbnc}
C {lab_pin.sym} 180 200 0 0 {name=l_MP2_g lab=vbp}
C {lab_pin.sym} 220 170 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l_MP2_b lab=vdd}
T {NMOS cascode gate, one seventh of a unit lifts it about 0.45 V above ibias} 330 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=1u l=2.4u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 0 {name=l_MN2_d lab=vbnc}
C {lab_pin.sym} 880 200 0 0 {name=l_MN2_g lab=vbnc}
C {lab_pin.sym} 920 230 0 0 {name=l_MN2_s lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l_MN2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 170 0 0 {name=l_MN3_d lab=vbpc}
C {lab_pin.sym} 1580 200 0 0 {name=l_MN3_g lab=ibias}
C {lab_pin.sym} 1620 230 0 0 {name=l_MN3_s lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l_MN3_b lab=vss}
T {PMOS cascode gate, about 0.45 V below vbp} 1730 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=2.5u l=2u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 430 0 0 {name=l_MP3_d lab=vbpc}
C {lab_pin.sym} 180 400 0 0 {name=l_MP3_g lab=vbpc}
C {lab_pin.sym} 220 370 0 0 {name=l_MP3_s lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l_MP3_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 370 0 0 {name=l_MN4_d lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l_MN4_g lab=vcm}
C {lab_pin.sym} 920 430 0 0 {name=l_MN4_s lab=rsrc}
C {lab_pin.sym} 920 400 0 0 {name=l_MN4_b lab=vss}
T {vrefn: input-pair replica at the pair's density, 25 uA in one 4 um finger} 1030 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X w=14u l=1u ng=2 m=1 as=4.76e-12 ad=2.66e-12 ps=2.936e-05 pd=1.476e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 0 {name=l_MN5_d lab=rsrc}
C {lab_pin.sym} 1580 400 0 0 {name=l_MN5_g lab=ibias}
C {lab_pin.sym} 1620 430 0 0 {name=l_MN5_s lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l_MN5_b lab=vss}
T {35 uA sink, the replica's 25 uA plus the shift current} 1730 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l_MP4_d lab=vrefn}
C {lab_pin.sym} 180 600 0 0 {name=l_MP4_g lab=vbp}
C {lab_pin.sym} 220 570 0 0 {name=l_MP4_s lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l_MP4_b lab=vdd}
T {10 uA through 35 kOhm puts vrefn 0.35 V above the pair's source} 330 570 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R4 model=rppd spiceprefix=X w=0.5u l=67u b=0 m=1 body=vss}
C {lab_pin.sym} 900 570 0 0 {name=l_R4_p lab=vrefn}
C {lab_pin.sym} 900 630 0 0 {name=l_R4_m lab=rsrc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MN6 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l_MN6_d lab=vrefp}
C {lab_pin.sym} 1580 600 0 0 {name=l_MN6_g lab=ibias}
C {lab_pin.sym} 1620 630 0 0 {name=l_MN6_s lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l_MN6_b lab=vss}
T {vrefp: load replica at a quarter of the load density, a threshold below vdd} 1730 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l_MP6_d lab=vrefp}
C {lab_pin.sym} 180 800 0 0 {name=l_MP6_g lab=vrefp}
C {lab_pin.sym} 220 770 0 0 {name=l_MP6_s lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l_MP6_b lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CW_IBIAS model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 900 770 0 0 {name=l_CW_IBIAS_c0 lab=ibias}
C {lab_pin.sym} 900 830 0 0 {name=l_CW_IBIAS_c1 lab=vss}
T {wire loads, bias lines run across the whole amplifier} 1030 770 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=CW_VBP model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 1600 770 0 0 {name=l_CW_VBP_c0 lab=vbp}
C {lab_pin.sym} 1600 830 0 0 {name=l_CW_VBP_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CW_VBNC model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 200 970 0 0 {name=l_CW_VBNC_c0 lab=vbnc}
C {lab_pin.sym} 200 1030 0 0 {name=l_CW_VBNC_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW_VBPC model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 900 970 0 0 {name=l_CW_VBPC_c0 lab=vbpc}
C {lab_pin.sym} 900 1030 0 0 {name=l_CW_VBPC_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=CW_VREFN model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1600 970 0 0 {name=l_CW_VREFN_c0 lab=vrefn}
C {lab_pin.sym} 1600 1030 0 0 {name=l_CW_VREFN_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW_VREFP model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 200 1170 0 0 {name=l_CW_VREFP_c0 lab=vrefp}
C {lab_pin.sym} 200 1230 0 0 {name=l_CW_VREFP_c1 lab=vss}
