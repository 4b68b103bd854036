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

* vref, 12 ua into rppd; the cmim filters the reference noise, 0.15 us
xm3 VREF VBP VDDD VDDD sg13_lv_pmos w=6u l=1u ng=3
xr4 VREF VSS VSS rppd w=0.5u l=63.5u b=0
xc1 VREF VSS cap_cmim w=58u l=58u

* vbias: pair finger at 14 ua/um, on with en
xm4 vbs VBP VDDD VDDD sg13_lv_pmos w=14u l=1u ng=7
xw1 VBIAS enb vbs VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xb1 VBIAS VBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xo1 VBIAS enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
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
