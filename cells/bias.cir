* bias: bias distribution from 10 uA

.subckt bias vdd vss ibias vcm vbnc vbp vbpc vrefn vrefp
* NMOS unit, 10 uA at 2.5 uA/um
XMN0 ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1

* mirror into the PMOS unit
XMN1 vbp ibias vss vss sg13_hv_nmos w=4u l=1u ng=1
* PMOS unit, 10 uA at 1.25 uA/um
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* NMOS cascode gate, one seventh of a unit lifts it about 0.45 V above ibias
XMP2 vbnc vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1
XMN2 vbnc vbnc vss vss sg13_hv_nmos w=1u l=2.4u ng=1

* PMOS cascode gate, about 0.45 V below vbp
XMN3 vbpc ibias vss vss sg13_hv_nmos w=4u l=1u ng=1
XMP3 vbpc vbpc vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1

* vrefn: input-pair replica at the pair's density, 25 uA in one 4 um finger
XMN4 vdd vcm rsrc vss sg13_hv_nmos w=4u l=0.5u ng=1
* 35 uA sink, the replica's 25 uA plus the shift current
XMN5 rsrc ibias vss vss sg13_hv_nmos w=14u l=1u ng=2
* 10 uA through 35 kOhm puts vrefn 0.35 V above the pair's source
XMP4 vrefn vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1
XR4 vrefn rsrc vss rppd w=0.5u l=67u b=0

* vrefp: load replica at a quarter of the load density, a threshold below vdd
XMN6 vrefp ibias vss vss sg13_hv_nmos w=1u l=1u ng=1
XMP6 vrefp vrefp vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* wire loads, bias lines run across the whole amplifier
XCW_IBIAS ibias vss cparasitic c=30f
XCW_VBP vbp vss cparasitic c=30f
XCW_VBNC vbnc vss cparasitic c=20f
XCW_VBPC vbpc vss cparasitic c=20f
XCW_VREFN vrefn vss cparasitic c=10f
XCW_VREFP vrefp vss cparasitic c=10f
.ends
