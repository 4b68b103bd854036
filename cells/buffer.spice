.subckt buffer VDD VDDD VSS INP INN OUTP OUTN VBN
* ac coupling, about 250 fF: gate sees over 0.9 of the tank swing
xccp INP GP cap_cmim w=13u l=13u
xccn INN GN cap_cmim w=13u l=13u
* gate bias, about 7 kohm: 1.8 ns settling, no loss at 10 GHz
xrbp GP VG VSS rhigh w=0.5u l=2u
xrbn GN VG VSS rhigh w=0.5u l=2u
* followers, drain terminal on the output: inner diffusions, less junction there
* 20u keeps the input near 15 fF per side; wider only loads the tank
xmfp OUTP GP VDD VSS sg13_lv_nmos w=20u l=0.13u ng=10
xmfn OUTN GN VDD VSS sg13_lv_nmos w=20u l=0.13u ng=10
* cascodes at VDD hide the sink drain capacitance from the output
xmcp OUTP VDD CP VSS sg13_lv_nmos w=12u l=0.13u ng=6
xmcn OUTN VDD CN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* sinks, 34 fingers of the 2u reference; under the cascode about 0.56 mA per side at tt
xmsp CP VBN VSS VSS sg13_lv_nmos w=68u l=0.5u ng=34
xmsn CN VBN VSS VSS sg13_lv_nmos w=68u l=0.5u ng=34
* gate bias from VDDD: 5 uA pmos mirror, off with VBN
xmb1 PB VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmp1 PB PB VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
xmp2 VG PB VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1
* replica follower: VG one VGS above VS
xmr VG VG VS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* VS near VDD/2: divider plus replica current times about 22 kohm
xrd1 VDD VS VSS rhigh w=0.5u l=15.5u
xrd2 VS X VSS rhigh w=0.5u l=12u
* divider off with VBN
xmsw X VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
.ends
