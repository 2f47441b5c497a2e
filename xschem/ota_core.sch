v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_core: typed out by xschem/gen_schematic.tcl from cells/ota_core.cir; edit that file, not this one} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -120 -60 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -120 -40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -120 -20 0 0 {name=p_inp lab=inp}
C {iopin.sym} -120 0 0 0 {name=p_inn lab=inn}
C {iopin.sym} -120 20 0 0 {name=p_outp lab=outp}
C {iopin.sym} -120 40 0 0 {name=p_outn lab=outn}
C {iopin.sym} -120 60 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -120 80 0 0 {name=p_vbp lab=vbp}
C {iopin.sym} -120 100 0 0 {name=p_vcmfb lab=vcmfb}
C {iopin.sym} -120 120 0 0 {name=p_sn_p lab=sn_p}
C {iopin.sym} -120 140 0 0 {name=p_sn_n lab=sn_n}
C {iopin.sym} -120 160 0 0 {name=p_gn_p lab=gn_p}
C {iopin.sym} -120 180 0 0 {name=p_gn_n lab=gn_n}
C {iopin.sym} -120 200 0 0 {name=p_sp_p lab=sp_p}
C {iopin.sym} -120 220 0 0 {name=p_sp_n lab=sp_n}
C {iopin.sym} -120 240 0 0 {name=p_gp_p lab=gp_p}
C {iopin.sym} -120 260 0 0 {name=p_gp_n lab=gp_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=320u l=1u ng=32 m=1 as=6.38e-11 ad=6.08e-11 ps=0.0003528 pd=0.0003322 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l_MT_d lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l_MT_g lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l_MT_s lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_MT_b lab=vss}
T {tail, 80 NMOS units for 0.8 mA} 330 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MA1 model=sg13_hv_nmos spiceprefix=X w=32u l=0.5u ng=8 m=1 as=7.28e-12 ad=6.08e-12 ps=4.364e-05 pd=3.504e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l_MA1_d lab=sn_n}
C {lab_pin.sym} 880 0 0 0 {name=l_MA1_g lab=inp}
C {lab_pin.sym} 920 30 0 0 {name=l_MA1_s lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l_MA1_b lab=vss}
T {input pair, fingers A B B A, 0.4 mA a side for gm near 3.2 mS} 1030 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MB1 model=sg13_hv_nmos spiceprefix=X w=32u l=0.5u ng=8 m=1 as=7.28e-12 ad=6.08e-12 ps=4.364e-05 pd=3.504e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MB1_d lab=sn_p}
C {lab_pin.sym} 1580 0 0 0 {name=l_MB1_g lab=inn}
C {lab_pin.sym} 1620 30 0 0 {name=l_MB1_s lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l_MB1_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MB2 model=sg13_hv_nmos spiceprefix=X w=32u l=0.5u ng=8 m=1 as=7.28e-12 ad=6.08e-12 ps=4.364e-05 pd=3.504e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l_MB2_d lab=sn_p}
C {lab_pin.sym} 180 200 0 0 {name=l_MB2_g lab=inn}
C {lab_pin.sym} 220 230 0 0 {name=l_MB2_s lab=tail}
C {lab_pin.sym} 220 200 0 0 {name=l_MB2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MA2 model=sg13_hv_nmos spiceprefix=X w=32u l=0.5u ng=8 m=1 as=7.28e-12 ad=6.08e-12 ps=4.364e-05 pd=3.504e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 0 {name=l_MA2_d lab=sn_n}
C {lab_pin.sym} 880 200 0 0 {name=l_MA2_g lab=inp}
C {lab_pin.sym} 920 230 0 0 {name=l_MA2_s lab=tail}
C {lab_pin.sym} 920 200 0 0 {name=l_MA2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MD1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 170 0 0 {name=l_MD1_d lab=tail}
C {lab_pin.sym} 1580 200 0 0 {name=l_MD1_g lab=vss}
C {lab_pin.sym} 1620 230 0 0 {name=l_MD1_s lab=tail}
C {lab_pin.sym} 1620 200 0 0 {name=l_MD1_b lab=vss}
T {row-end dummies, held off} 1730 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MD2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l_MD2_d lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l_MD2_g lab=vss}
C {lab_pin.sym} 220 430 0 0 {name=l_MD2_s lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l_MD2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MCN_N model=sg13_hv_nmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 370 0 0 {name=l_MCN_N_d lab=outn}
C {lab_pin.sym} 880 400 0 0 {name=l_MCN_N_g lab=gn_n}
C {lab_pin.sym} 920 430 0 0 {name=l_MCN_N_s lab=sn_n}
C {lab_pin.sym} 920 400 0 0 {name=l_MCN_N_b lab=vss}
T {NMOS cascodes, gates from boost_n} 1030 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MCN_P model=sg13_hv_nmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 0 {name=l_MCN_P_d lab=outp}
C {lab_pin.sym} 1580 400 0 0 {name=l_MCN_P_g lab=gn_p}
C {lab_pin.sym} 1620 430 0 0 {name=l_MCN_P_s lab=sn_p}
C {lab_pin.sym} 1620 400 0 0 {name=l_MCN_P_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MCP_N model=sg13_hv_pmos spiceprefix=X w=80u l=0.5u ng=16 m=1 as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 0 {name=l_MCP_N_d lab=outn}
C {lab_pin.sym} 180 600 0 0 {name=l_MCP_N_g lab=gp_n}
C {lab_pin.sym} 220 570 0 0 {name=l_MCP_N_s lab=sp_n}
C {lab_pin.sym} 220 600 0 0 {name=l_MCP_N_b lab=vdd}
T {PMOS cascodes, gates from boost_p} 330 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MCP_P model=sg13_hv_pmos spiceprefix=X w=80u l=0.5u ng=16 m=1 as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 630 0 0 {name=l_MCP_P_d lab=outp}
C {lab_pin.sym} 880 600 0 0 {name=l_MCP_P_g lab=gp_p}
C {lab_pin.sym} 920 570 0 0 {name=l_MCP_P_s lab=sp_p}
C {lab_pin.sym} 920 600 0 0 {name=l_MCP_P_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=ML_N model=sg13_hv_pmos spiceprefix=X w=240u l=1u ng=24 m=1 as=4.86e-11 ad=4.56e-11 ps=0.0002697 pd=0.0002491 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 630 0 0 {name=l_ML_N_d lab=sp_n}
C {lab_pin.sym} 1580 600 0 0 {name=l_ML_N_g lab=vbp}
C {lab_pin.sym} 1620 570 0 0 {name=l_ML_N_s lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l_ML_N_b lab=vdd}
T {fixed loads, 30 PMOS units for 0.3 mA} 1730 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=ML_P model=sg13_hv_pmos spiceprefix=X w=240u l=1u ng=24 m=1 as=4.86e-11 ad=4.56e-11 ps=0.0002697 pd=0.0002491 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l_ML_P_d lab=sp_p}
C {lab_pin.sym} 180 800 0 0 {name=l_ML_P_g lab=vbp}
C {lab_pin.sym} 220 770 0 0 {name=l_ML_P_s lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l_ML_P_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MLC_N model=sg13_hv_pmos spiceprefix=X w=80u l=1u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 830 0 0 {name=l_MLC_N_d lab=sp_n}
C {lab_pin.sym} 880 800 0 0 {name=l_MLC_N_g lab=vcmfb}
C {lab_pin.sym} 920 770 0 0 {name=l_MLC_N_s lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l_MLC_N_b lab=vdd}
T {CMFB-controlled loads, 10 units, a quarter of the load} 1030 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MLC_P model=sg13_hv_pmos spiceprefix=X w=80u l=1u ng=8 m=1 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 830 0 0 {name=l_MLC_P_d lab=sp_p}
C {lab_pin.sym} 1580 800 0 0 {name=l_MLC_P_g lab=vcmfb}
C {lab_pin.sym} 1620 770 0 0 {name=l_MLC_P_s lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l_MLC_P_b lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CW_OUTP model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 200 970 0 0 {name=l_CW_OUTP_c0 lab=outp}
C {lab_pin.sym} 200 1030 0 0 {name=l_CW_OUTP_c1 lab=vss}
T {wire loads, output nets run to Rf, Cf, cmfb and the next stage} 330 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW_OUTN model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 900 970 0 0 {name=l_CW_OUTN_c0 lab=outn}
C {lab_pin.sym} 900 1030 0 0 {name=l_CW_OUTN_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=CW_SNP model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1600 970 0 0 {name=l_CW_SNP_c0 lab=sn_p}
C {lab_pin.sym} 1600 1030 0 0 {name=l_CW_SNP_c1 lab=vss}
T {wire loads, booster sense nets} 1730 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW_SNN model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 200 1170 0 0 {name=l_CW_SNN_c0 lab=sn_n}
C {lab_pin.sym} 200 1230 0 0 {name=l_CW_SNN_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW_SPP model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 900 1170 0 0 {name=l_CW_SPP_c0 lab=sp_p}
C {lab_pin.sym} 900 1230 0 0 {name=l_CW_SPP_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CW_SPN model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1600 1170 0 0 {name=l_CW_SPN_c0 lab=sp_n}
C {lab_pin.sym} 1600 1230 0 0 {name=l_CW_SPN_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=CW_TAIL model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 200 1370 0 0 {name=l_CW_TAIL_c0 lab=tail}
C {lab_pin.sym} 200 1430 0 0 {name=l_CW_TAIL_c1 lab=vss}
