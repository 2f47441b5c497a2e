v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_clamp: anti-parallel clamp between the summing nodes} 100 -700 0 0 0.6 0.6 {}
N 100 -400 160 -400 {lab=inp}
N 160 -560 160 -400 {lab=inp}
N 160 -400 160 -240 {lab=inp}
N 160 -560 320 -560 {lab=inp}
N 320 -560 320 -530 {lab=inp}
N 320 -560 360 -560 {lab=inp}
N 360 -560 360 -500 {lab=inp}
N 320 -500 360 -500 {lab=inp}
N 160 -240 560 -240 {lab=inp}
N 560 -240 560 -270 {lab=inp}
N 560 -240 640 -240 {lab=inp}
N 640 -240 640 -300 {lab=inp}
N 600 -300 640 -300 {lab=inp}
N 720 -400 780 -400 {lab=inn}
N 720 -440 720 -400 {lab=inn}
N 720 -400 720 -360 {lab=inn}
N 320 -470 320 -440 {lab=inn}
N 240 -440 320 -440 {lab=inn}
N 320 -440 720 -440 {lab=inn}
N 240 -500 240 -440 {lab=inn}
N 240 -500 280 -500 {lab=inn}
N 560 -360 720 -360 {lab=inn}
N 560 -360 560 -330 {lab=inn}
N 520 -360 560 -360 {lab=inn}
N 520 -360 520 -300 {lab=inn}
N 520 -300 560 -300 {lab=inn}
C {iopin.sym} 100 -400 0 1 {name=p_inp lab=inp}
C {iopin.sym} 780 -400 0 0 {name=p_inn lab=inn}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=forward model=sg13_hv_pmos spiceprefix=X w=20u l=0.4u ng=4 m=1}
T {inp to inn} 380 -545 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 1 {name=reverse model=sg13_hv_pmos spiceprefix=X w=20u l=0.4u ng=4 m=1}
T {inn to inp} 380 -325 0 0 0.25 0.25 {}
T {20/0.4 um a side: carries the 235 uA that the outputs cannot sink at 400 uA} 100 -160 0 0 0.25 0.25 {}
T {under 0.9 V at ss and -40 C, less than 2 Imax Rfb, so the output keeps its sign} 100 -135 0 0 0.25 0.25 {}
T {each device a diode with its well on its source: no body effect, and off} 100 -110 0 0 0.25 0.25 {}
T {in normal use, where VGS = VDS = inp - inn is a few millivolts} 100 -85 0 0 0.25 0.25 {}
T {L = 0.4 um: half the capacitance of 0.5 um for the same current} 100 -60 0 0 0.25 0.25 {}
