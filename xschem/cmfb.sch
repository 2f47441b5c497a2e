v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: typed out by xschem/gen_schematic.tcl from cells/cmfb.cir; edit that file, not this one} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -120 -60 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -120 -40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -120 -20 0 0 {name=p_outp lab=outp}
C {iopin.sym} -120 0 0 0 {name=p_outn lab=outn}
C {iopin.sym} -120 20 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} -120 40 0 0 {name=p_vcmfb lab=vcmfb}
C {iopin.sym} -120 60 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -120 80 0 0 {name=p_vbp lab=vbp}
C {iopin.sym} -120 100 0 0 {name=p_vbnc lab=vbnc}
C {iopin.sym} -120 120 0 0 {name=p_vbpc lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=fp model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l_fp_d lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l_fp_g lab=outp}
C {lab_pin.sym} 220 30 0 0 {name=l_fp_s lab=sensep}
C {lab_pin.sym} 220 0 0 0 {name=l_fp_b lab=vss}
T {sense the outputs small followers, so outp and outn see only a few fF} 330 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=fn model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l_fn_d lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l_fn_g lab=outn}
C {lab_pin.sym} 920 30 0 0 {name=l_fn_s lab=sensen}
C {lab_pin.sym} 920 0 0 0 {name=l_fn_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=sp model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l_sp_d lab=sensep}
C {lab_pin.sym} 1580 0 0 0 {name=l_sp_g lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l_sp_s lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l_sp_b lab=vss}
T {12 uA each, five quarters of a vbn unit} 1730 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=sn model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l_sn_d lab=sensen}
C {lab_pin.sym} 180 200 0 0 {name=l_sn_g lab=vbn}
C {lab_pin.sym} 220 230 0 0 {name=l_sn_s lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l_sn_b lab=vss}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=rp model=rppd spiceprefix=X w=1u l=77u b=0 m=1 body=vss}
C {lab_pin.sym} 900 170 0 0 {name=l_rp_p lab=sensep}
C {lab_pin.sym} 900 230 0 0 {name=l_rp_m lab=mid}
T {average the shifted outputs 20 kOhm each keeps the differential current near 2 uA at full swing} 1030 170 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=rn model=rppd spiceprefix=X w=1u l=77u b=0 m=1 body=vss}
C {lab_pin.sym} 1600 170 0 0 {name=l_rn_p lab=sensen}
C {lab_pin.sym} 1600 230 0 0 {name=l_rn_m lab=mid}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=cp model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 200 370 0 0 {name=l_cp_c0 lab=sensep}
C {lab_pin.sym} 200 430 0 0 {name=l_cp_c1 lab=mid}
T {The caps carry no common-mode current. They remove the pole of the resistors with the pair gate from the loop.} 330 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=cn model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 900 370 0 0 {name=l_cn_c0 lab=sensen}
C {lab_pin.sym} 900 430 0 0 {name=l_cn_c1 lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=fr model=sg13_hv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 0 {name=l_fr_d lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l_fr_g lab=vcm}
C {lab_pin.sym} 1620 430 0 0 {name=l_fr_s lab=ref}
C {lab_pin.sym} 1620 400 0 0 {name=l_fr_b lab=vss}
T {shift vcm by the same follower copy of xfp and xsp in size, current and bulk tie, so the level shift cancels} 1730 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=sr model=sg13_hv_nmos spiceprefix=X w=5u l=1u ng=1 m=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 0 {name=l_sr_d lab=ref}
C {lab_pin.sym} 180 600 0 0 {name=l_sr_g lab=vbn}
C {lab_pin.sym} 220 630 0 0 {name=l_sr_s lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l_sr_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=t model=sg13_hv_pmos spiceprefix=X w=96u l=1u ng=12 m=1 as=2.064e-11 ad=1.824e-11 ps=0.0001172 pd=0.0001006 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 630 0 0 {name=l_t_d lab=tail}
C {lab_pin.sym} 880 600 0 0 {name=l_t_g lab=vbp}
C {lab_pin.sym} 920 570 0 0 {name=l_t_s lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l_t_b lab=vdd}
T {compare tail of 12 vbp units, 60 uA per side} 1030 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=pa model=sg13_hv_pmos spiceprefix=X w=120u l=0.5u ng=12 m=1 as=2.58e-11 ad=2.28e-11 ps=0.0001452 pd=0.0001246 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 630 0 0 {name=l_pa_d lab=folda}
C {lab_pin.sym} 1580 600 0 0 {name=l_pa_g lab=mid}
C {lab_pin.sym} 1620 570 0 0 {name=l_pa_s lab=tail}
C {lab_pin.sym} 1620 600 0 0 {name=l_pa_b lab=tail}
T {wide pair for gm/Id near 12} 1730 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=pb model=sg13_hv_pmos spiceprefix=X w=120u l=0.5u ng=12 m=1 as=2.58e-11 ad=2.28e-11 ps=0.0001452 pd=0.0001246 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 0 {name=l_pb_d lab=foldb}
C {lab_pin.sym} 180 800 0 0 {name=l_pb_g lab=ref}
C {lab_pin.sym} 220 770 0 0 {name=l_pb_s lab=tail}
C {lab_pin.sym} 220 800 0 0 {name=l_pb_b lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=bp model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 830 0 0 {name=l_bp_d lab=nref}
C {lab_pin.sym} 880 800 0 0 {name=l_bp_g lab=vbp}
C {lab_pin.sym} 920 770 0 0 {name=l_bp_s lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l_bp_b lab=vdd}
T {bias the fold sinks One vbp unit feeds this cascoded copy, so the sinks track the tail and not vbn.} 1030 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=bc model=sg13_hv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 0 {name=l_bc_d lab=nref}
C {lab_pin.sym} 1580 800 0 0 {name=l_bc_g lab=vbnc}
C {lab_pin.sym} 1620 830 0 0 {name=l_bc_s lab=nbot}
C {lab_pin.sym} 1620 800 0 0 {name=l_bc_b lab=vss}
T {same current density as xcfb, so nbot sits at the fold voltage} 1730 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=bs model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 970 0 0 {name=l_bs_d lab=nbot}
C {lab_pin.sym} 180 1000 0 0 {name=l_bs_g lab=nref}
C {lab_pin.sym} 220 1030 0 0 {name=l_bs_s lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l_bs_b lab=vss}
T {sink unit, 10 uA} 330 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=sfa model=sg13_hv_nmos spiceprefix=X w=26u l=1u ng=6 m=1 as=6.24e-12 ad=4.94e-12 ps=3.755e-05 pd=2.828e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 970 0 0 {name=l_sfa_d lab=folda}
C {lab_pin.sym} 880 1000 0 0 {name=l_sfa_g lab=nref}
C {lab_pin.sym} 920 1030 0 0 {name=l_sfa_s lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l_sfa_b lab=vss}
T {fold xpa into vdd Sets the drain of xpa equal to that of xpb. The 5 uA left over is not critical.} 1030 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=cfa model=sg13_hv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 970 0 0 {name=l_cfa_d lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l_cfa_g lab=vbnc}
C {lab_pin.sym} 1620 1030 0 0 {name=l_cfa_s lab=folda}
C {lab_pin.sym} 1620 1000 0 0 {name=l_cfa_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=sq model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1170 0 0 {name=l_sq_d lab=foldq}
C {lab_pin.sym} 180 1200 0 0 {name=l_sq_g lab=nref}
C {lab_pin.sym} 220 1230 0 0 {name=l_sq_s lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l_sq_b lab=vss}
T {bias the gate of xd one sink unit, cascoded like the folds} 330 1170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=cq model=sg13_hv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1170 0 0 {name=l_cq_d lab=diode}
C {lab_pin.sym} 880 1200 0 0 {name=l_cq_g lab=vbnc}
C {lab_pin.sym} 920 1230 0 0 {name=l_cq_s lab=foldq}
C {lab_pin.sym} 920 1200 0 0 {name=l_cq_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=dq model=sg13_hv_pmos spiceprefix=X w=6u l=0.5u ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1230 0 0 {name=l_dq_d lab=diode}
C {lab_pin.sym} 1580 1200 0 0 {name=l_dq_g lab=diode}
C {lab_pin.sym} 1620 1170 0 0 {name=l_dq_s lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l_dq_b lab=vdd}
T {one sixth of xd, so xd carries 60 uA} 1730 1170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=sfb model=sg13_hv_nmos spiceprefix=X w=48u l=1u ng=12 m=1 as=1.032e-11 ad=9.12e-12 ps=6.116e-05 pd=5.256e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1370 0 0 {name=l_sfb_d lab=foldb}
C {lab_pin.sym} 180 1400 0 0 {name=l_sfb_g lab=nref}
C {lab_pin.sym} 220 1430 0 0 {name=l_sfb_s lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l_sfb_b lab=vss}
T {fold xpb into vcmfb 12 units: 60 uA for xpb plus 60 uA for xd} 330 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=cfb model=sg13_hv_nmos spiceprefix=X w=36u l=0.5u ng=6 m=1 as=8.64e-12 ad=6.84e-12 ps=5.088e-05 pd=3.828e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1370 0 0 {name=l_cfb_d lab=vcmfb}
C {lab_pin.sym} 880 1400 0 0 {name=l_cfb_g lab=vbnc}
C {lab_pin.sym} 920 1430 0 0 {name=l_cfb_s lab=foldb}
C {lab_pin.sym} 920 1400 0 0 {name=l_cfb_b lab=vss}
T {six times xcq} 1030 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=d model=sg13_hv_pmos spiceprefix=X w=36u l=0.5u ng=6 m=1 as=8.64e-12 ad=6.84e-12 ps=5.088e-05 pd=3.828e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1430 0 0 {name=l_d_d lab=vcmfb}
C {lab_pin.sym} 1580 1400 0 0 {name=l_d_g lab=gate}
C {lab_pin.sym} 1620 1370 0 0 {name=l_d_s lab=vdd}
C {lab_pin.sym} 1620 1400 0 0 {name=l_d_b lab=vdd}
T {short channel for a high gm over gate capacitance} 1730 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=ccd model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l_ccd_c0 lab=vcmfb}
C {lab_pin.sym} 200 1630 0 0 {name=l_ccd_c1 lab=gate}
T {couple xd as a diode above a few MHz For DC the gate of xd sits on the quiet diode of xdq, so vcmfb is a high-impedance node and the pair balances at 60 uA per side. Above the corner of the rppd and the 0.5 pF cap (about 3 MHz), xd loads vcmfb as a diode and sets the mirror pole.} 330 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=rcd model=rppd spiceprefix=X w=0.5u l=150u b=0 m=1 body=vss}
C {lab_pin.sym} 900 1570 0 0 {name=l_rcd_p lab=gate}
C {lab_pin.sym} 900 1630 0 0 {name=l_rcd_m lab=diode}
C {sg13g2_pr/cap_cpara.sym} 1600 1600 0 0 {name=cw_vcmfb model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 1600 1570 0 0 {name=l_cw_vcmfb_c0 lab=vcmfb}
C {lab_pin.sym} 1600 1630 0 0 {name=l_cw_vcmfb_c1 lab=vss}
T {wire loads, vcmfb runs to both load halves, the sense lines to both outputs} 1730 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=cw_outp model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 200 1770 0 0 {name=l_cw_outp_c0 lab=outp}
C {lab_pin.sym} 200 1830 0 0 {name=l_cw_outp_c1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=cw_outn model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 900 1770 0 0 {name=l_cw_outn_c0 lab=outn}
C {lab_pin.sym} 900 1830 0 0 {name=l_cw_outn_c1 lab=vss}
