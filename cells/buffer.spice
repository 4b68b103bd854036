.subckt buffer VDD VDDD VSS INP INN OUTP OUTN VBN
* ac coupling, about 150 fF
xcp INP GP cap_cmim w=10u l=10u
xcn INN GN cap_cmim w=10u l=10u
* gate bias, about 33 kohm
xrp GP VG VSS rhigh w=0.5u l=10u
xrn GN VG VSS rhigh w=0.5u l=10u
* followers, output on the inner diffusions
* 6u: wider adds tank and output capacitance faster than gm
xfp OUTP GP VDD VSS sg13_lv_nmos w=6u l=0.13u ng=4
xfn OUTN GN VDD VSS sg13_lv_nmos w=6u l=0.13u ng=4
* sinks, 0.22 mA at rest
* each sink gate follows the opposite tank side, so it pulls hardest on its own falling edge.
* a class-a sink would need about 0.5 mA a side to slew 45 fF at this swing
xsp OUTP SP VSS VSS sg13_lv_nmos w=5u l=0.13u ng=6
xsn OUTN SN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=6
* sink drive from the opposite gate, about 30 fF
xxp GN SP cap_cmim w=4.5u l=4.5u
xxn GP SN cap_cmim w=4.5u l=4.5u
xrsp SP VS VSS rhigh w=0.5u l=10u
xrsn SN VS VSS rhigh w=0.5u l=10u
* sink reference, 1/15 of a sink at 15 uA
xms VS VS VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1
xps VS PB VDDD VDDD sg13_lv_pmos w=12u l=1u ng=3
xcs VS VSS cap_cmim w=10u l=10u
* gate level: one replica vgs above vdd/2
* at ss_cold the mirror runs out of vddd and vg rests near vddd
xmb PB VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xpb PB PB VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
xpr VG PB VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
xmr VG VG VM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xrd1 VDD VM VSS rhigh w=0.5u l=20u
xrd2 VM X VSS rhigh w=0.5u l=20u
* divider off with vbn
xsw X VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
xcg VG VSS cap_cmim w=10u l=10u
* wire, estimated
cwp GP VSS 2f
cwn GN VSS 2f
.ends
