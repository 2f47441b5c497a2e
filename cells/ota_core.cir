* ota_core: telescopic core of the OTA

.subckt ota_core vdd vss inp inn outp outn vbn vbp vcmfb sn_p sn_n gn_p gn_n sp_p sp_n gp_p gp_n
* tail, 80 NMOS units for 0.8 mA
XMT tail vbn vss vss sg13_hv_nmos w=320u l=1u ng=32

* input pair, fingers A B B A, 0.4 mA a side for gm near 3.2 mS
XMA1 sn_n inp tail vss sg13_hv_nmos w=32u l=0.5u ng=8
XMB1 sn_p inn tail vss sg13_hv_nmos w=32u l=0.5u ng=8
XMB2 sn_p inn tail vss sg13_hv_nmos w=32u l=0.5u ng=8
XMA2 sn_n inp tail vss sg13_hv_nmos w=32u l=0.5u ng=8
* row-end dummies, held off
XMD1 tail vss tail vss sg13_hv_nmos w=4u l=0.5u ng=1
XMD2 tail vss tail vss sg13_hv_nmos w=4u l=0.5u ng=1

* NMOS cascodes, gates from boost_n
XMCN_N outn gn_n sn_n vss sg13_hv_nmos w=40u l=0.5u ng=8
XMCN_P outp gn_p sn_p vss sg13_hv_nmos w=40u l=0.5u ng=8

* PMOS cascodes, gates from boost_p
XMCP_N outn gp_n sp_n vdd sg13_hv_pmos w=80u l=0.5u ng=16
XMCP_P outp gp_p sp_p vdd sg13_hv_pmos w=80u l=0.5u ng=16

* fixed loads, 30 PMOS units for 0.3 mA
XML_N sp_n vbp vdd vdd sg13_hv_pmos w=240u l=1u ng=24
XML_P sp_p vbp vdd vdd sg13_hv_pmos w=240u l=1u ng=24
* CMFB-controlled loads, 10 units, a quarter of the load
XMLC_N sp_n vcmfb vdd vdd sg13_hv_pmos w=80u l=1u ng=8
XMLC_P sp_p vcmfb vdd vdd sg13_hv_pmos w=80u l=1u ng=8

* wire loads, output nets run to Rf, Cf, cmfb and the next stage
XCW_OUTP outp vss cparasitic c=20f
XCW_OUTN outn vss cparasitic c=20f
* wire loads, booster sense nets
XCW_SNP sn_p vss cparasitic c=5f
XCW_SNN sn_n vss cparasitic c=5f
XCW_SPP sp_p vss cparasitic c=5f
XCW_SPN sp_n vss cparasitic c=5f
XCW_TAIL tail vss cparasitic c=5f
.ends
