.subckt bias VDD VDDD VSS EN HOLD THOLD VREF VBIAS VHOLD HOLDB VBN VBP
* hold logic on vddd, holdb = !(en & (hold | thold))
xh1 HOLDB EN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xh2 HOLDB HOLD hx VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xh3 hx THOLD VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xh4 HOLDB EN hy VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh5 hy HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh6 hy THOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* enable inverter
xe1 enb EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xe2 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference, always on: 4 ua unit = (vsg_p - vgs_n) / rc
* the unit runs about 25% low at ss_cold and high at ff_hot; vref, three units
* into a like rppd, spreads 8%
xr1 VSS VSS rb rb sg13_lv_pmos w=10u l=1u ng=1
xr2 VBP rb rc VSS sg13_lv_nmos w=10u l=2u ng=1
xr3 rc VSS VSS rppd w=0.5u l=89u b=0
xm1 VBP VBP VDDD VDDD sg13_lv_pmos w=2u l=1u ng=1
xm2 rb VBP VDDD VDDD sg13_lv_pmos w=2u l=1u ng=1

* start-up: kick VBP low until a copy of the unit beats a weak sink
xs1 rk VBP VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1
xs2 rk VDDD VSS VSS sg13_lv_nmos w=0.3u l=60u ng=1
xs3 su rk VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xs4 su rk VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs5 VBP su VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* vref, 12 ua into rppd
xm3 vr VBP VDDD VDDD sg13_lv_pmos w=6u l=1u ng=3
xr4 vr VSS VSS rppd w=0.5u l=65.2u b=0

* reference filter, 0.55 mohm and 4 pf: 70 khz; a larger resistor would turn the
* rail pair's gate leakage into an offset
xf1 vr VREF VSS rhigh w=0.5u l=92u b=1
xf2 VREF VSS cap_cmim w=52u l=52u
* bypassed in standby, and after power-up until pd crosses (2.5 us at ff_hot, over
* 4 us at ss_cold), so that VREF is settled whenever en rises
xf3 vr byp VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
xd1 VDDD pd VSS rhigh w=0.5u l=92u b=39
xd2 pd VSS cap_cmim w=11.5u l=11.5u
xd3 byp pd VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xd4 byp EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xd5 byp pd bx VSS sg13_lv_nmos w=1u l=0.13u ng=1
xd6 bx EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* vbias: four pair fingers at 14 ua/um, on with en; four halve the replica's
* flicker noise, which the pair turns into frequency noise through its amplitude
xm4 vbs vbf VDDD VDDD sg13_lv_pmos w=56u l=1u ng=28
xw1 VBIAS enb vbs VDDD sg13_lv_pmos w=16u l=0.13u ng=8
xb1 VBIAS VBIAS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xo1 VBIAS enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* the replica's source gate filtered, 8 khz, so the reference noise stays off vbias;
* it settles about 0.1 ms after power-up, since a bypass would load vbp and slow the
* reference's start-up
xf4 VBP vbf VSS rhigh w=0.5u l=92u b=19
xf5 vbf VDDD cap_cmim w=52u l=52u
xc2 VBIAS VSS cap_cmim w=26u l=26u

* vhold: half finger at 28 ua/um, always on so that it is ready at the enable edge
* the cmim gives the hold switches' charge, 1 pc for about 20 mv
xm5 VHOLD VBP VDDD VDDD sg13_lv_pmos w=14u l=1u ng=7
xb2 VHOLD VHOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xc3 VHOLD VSS cap_cmim w=129u l=129u
xc4 VHOLD VSS cap_cmim w=129u l=129u

* vbn, 20 ua in w=2u l=0.5u, on with en
xm6 vns VBP VDDD VDDD sg13_lv_pmos w=10u l=1u ng=5
xw2 VBN enb vns VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xb3 VBN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xo2 VBN enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xc5 VBN VSS cap_cmim w=15u l=15u
.ends
