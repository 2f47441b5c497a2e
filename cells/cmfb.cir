* cmfb: common-mode feedback of the OTA

.subckt cmfb vdd vss outp outn vcm vcmfb vbn vbp vbnc vbpc

* sense the outputs
* small followers, so outp and outn see only a few fF
xfp vdd outp sensep vss sg13_hv_nmos w=10u l=0.5u ng=2
xfn vdd outn sensen vss sg13_hv_nmos w=10u l=0.5u ng=2
* 12 uA each, five quarters of a vbn unit
xsp sensep vbn vss vss sg13_hv_nmos w=5u l=1u ng=1
xsn sensen vbn vss vss sg13_hv_nmos w=5u l=1u ng=1

* average the shifted outputs
* 20 kOhm each keeps the differential current near 2 uA at full swing
xrp sensep mid vss rppd w=1u l=77u b=0
xrn sensen mid vss rppd w=1u l=77u b=0
* The caps carry no common-mode current. They remove the pole of the resistors
* with the pair gate from the loop.
xcp sensep mid cap_cmim w=10u l=10u
xcn sensen mid cap_cmim w=10u l=10u

* shift vcm by the same follower
* copy of xfp and xsp in size, current and bulk tie, so the level shift cancels
xfr vdd vcm ref vss sg13_hv_nmos w=10u l=0.5u ng=2
xsr ref vbn vss vss sg13_hv_nmos w=5u l=1u ng=1

* compare
* tail of 12 vbp units, 60 uA per side
xt tail vbp vdd vdd sg13_hv_pmos w=96u l=1u ng=12
* wide pair for gm/Id near 12
xpa folda mid tail tail sg13_hv_pmos w=120u l=0.5u ng=12
xpb foldb ref tail tail sg13_hv_pmos w=120u l=0.5u ng=12

* bias the fold sinks
* One vbp unit feeds this cascoded copy, so the sinks track the tail and not vbn.
xbp nref vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1
* same current density as xcfb, so nbot sits at the fold voltage
xbc nref vbnc nbot vss sg13_hv_nmos w=6u l=0.5u ng=1
* sink unit, 10 uA
xbs nbot nref vss vss sg13_hv_nmos w=4u l=1u ng=1

* fold xpa into vdd
* Sets the drain of xpa equal to that of xpb. The 5 uA left over is not critical.
xsfa folda nref vss vss sg13_hv_nmos w=26u l=1u ng=6
xcfa vdd vbnc folda vss sg13_hv_nmos w=6u l=0.5u ng=1

* bias the gate of xd
* one sink unit, cascoded like the folds
xsq foldq nref vss vss sg13_hv_nmos w=4u l=1u ng=1
xcq diode vbnc foldq vss sg13_hv_nmos w=6u l=0.5u ng=1
* one sixth of xd, so xd carries 60 uA
xdq diode diode vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1

* fold xpb into vcmfb
* 12 units: 60 uA for xpb plus 60 uA for xd
xsfb foldb nref vss vss sg13_hv_nmos w=48u l=1u ng=12
* six times xcq
xcfb vcmfb vbnc foldb vss sg13_hv_nmos w=36u l=0.5u ng=6
* short channel for a high gm over gate capacitance
xd vcmfb gate vdd vdd sg13_hv_pmos w=36u l=0.5u ng=6

* couple xd as a diode above a few MHz
* For DC the gate of xd sits on the quiet diode of xdq, so vcmfb is a high-impedance
* node and the pair balances at 60 uA per side. Above the corner of the rppd and
* the 0.5 pF cap (about 3 MHz), xd loads vcmfb as a diode and sets the mirror pole.
xccd vcmfb gate cap_cmim w=18u l=18u
xrcd gate diode vss rppd w=0.5u l=150u b=0


* wire loads, vcmfb runs to both load halves, the sense lines to both outputs
xcw_vcmfb vcmfb vss cparasitic c=15f
xcw_outp outp vss cparasitic c=5f
xcw_outn outn vss cparasitic c=5f
.ends
