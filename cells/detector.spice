.subckt detector VDD VDDD VSS INP INN DET REP VBN
* ac coupling, about 290 fF: over ten times the gate node
xcp INP GP cap_cmim w=14u l=14u
xcn INN GN cap_cmim w=14u l=14u
* gate bias from the shared level, about 33 kohm
xrp GP VL VSS rhigh w=0.5u l=10u
xrn GN VL VSS rhigh w=0.5u l=10u
* tank followers, 4 um2 each for matching
xfp VDD GP DET VSS sg13_lv_nmos w=6u l=0.67u ng=2
xfn VDD GN DET VSS sg13_lv_nmos w=6u l=0.67u ng=2
* hold, about 250 fF: 3 mV ripple, 1 ns settling
xch DET VSS cap_cmim w=13u l=13u
* one 24 uA sink for both followers, 6 fingers to the replica's 7
* each follower runs at 3/7 of the replica's density rather than half, which straightens the reading over 0.15 to 0.45 V
xsd DET VBN VSS VSS sg13_lv_nmos w=4.38u l=1.5u ng=6
* replica follower, 28 uA sink and hold
* sinks long for matching
xfr VDD VL REP VSS sg13_lv_nmos w=6u l=0.67u ng=2
xsr REP VBN VSS VSS sg13_lv_nmos w=5.11u l=1.5u ng=7
xcr REP VSS cap_cmim w=13u l=13u
* gate level near 0.85 V: one replica vgs above a vddd divider
* diode at the replica's density, so rep sits near vx
xrc VDDD VL VSS rhigh w=0.5u l=60u
xmd VL VL VX VSS sg13_lv_nmos w=0.4u l=0.67u ng=1
xra VDDD VX VSS rhigh w=0.5u l=63u
xrb VX VSS VSS rhigh w=0.5u l=23u
xcl VL VSS cap_cmim w=10u l=10u
* wire, estimated
cwp GP VSS 2f
cwn GN VSS 2f
.ends
