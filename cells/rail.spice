.subckt rail VDD VDDD VSS EN VREF VBP VCT
* vbp is the reference's pmos gate: 4 ua in a 2 um / 1 um device at tt, 9% less at ss_cold, 4% more at ff_hot

* error amplifier, pmos pair at the 0.42 v inputs, 20 ua tail
* the pair is wide, in weak inversion: its input noise is most of vct's at 1 mhz,
* which the varactors see through their coupling caps
xt1 vt VBP VDDD VDDD sg13_lv_pmos w=10u l=1u ng=5
xa1 x VCT vt vt sg13_lv_pmos w=40u l=0.5u ng=8
xa2 nb VREF vt vt sg13_lv_pmos w=40u l=0.5u ng=8
xa3 x nb VSS VSS sg13_lv_nmos w=4u l=2u ng=2
xa4 nb nb VSS VSS sg13_lv_nmos w=4u l=2u ng=2
* integrator with a zero near 26 mhz, as fast as the margin at ff_hot allows: the
* slow tail after a load or vdd step decays in about 6 ns
xz1 x xz VSS rhigh w=0.5u l=3.3u b=0
xz2 xz VSS cap_cmim w=20.5u l=20.5u
* in standby the zero moves to 0.8 mhz: the loop there, with its low vct and
* mirror poles, needs it; with en high the cap is parked at vss, so no node floats
xz3 xz enb xy VSS sg13_lv_nmos w=2u l=0.13u ng=1
xz4 xy VSS cap_cmim w=113u l=113u
xz5 xy EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* enable inverter
xe1 enb EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xe2 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* sink on the mirror input
xs1 pg x VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* feed-forward with en: 26 ua, 1.3 ma through the pass device at tt, under the
* pair's dc current at vbias, so vct holds even while the pair does not oscillate
* 2 ua always on, mirrored 13 times
xw1 wn VBP VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1
xw2 wn wn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xw3 fs wn VSS VSS sg13_lv_nmos w=13u l=1u ng=7
xw4 pg EN fs VSS sg13_lv_nmos w=4u l=0.13u ng=2

* mirror 1:50 on vdd
xp1 pg pg VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5
xp2 VCT pg VDD VDD sg13_lv_pmos w=500u l=0.13u ng=250

* standby bleed, about 40 ua: above the pass device leakage at ff_hot
xbl VCT VSS VSS rppd w=0.5u l=17.5u b=0

* decoupling, 100 pf
xd1 VCT VSS cap_cmim w=129u l=129u
xd2 VCT VSS cap_cmim w=129u l=129u
xd3 VCT VSS cap_cmim w=129u l=129u
xd4 VCT VSS cap_cmim w=129u l=129u
.ends
