.subckt bias VDD VDDD VSS EN HOLD THOLD VBIAS HOLDB VBN
* hold logic on vdd, holdb = !(en & (hold | thold))
xh1 HOLDB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xh2 HOLDB HOLD hx VDD sg13_lv_pmos w=4u l=0.13u ng=2
xh3 hx THOLD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xh4 HOLDB EN hy VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh5 hy HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh6 hy THOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* enable inverter
xe1 enb EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xe2 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* reference on vddd for replica headroom
* beta multiplier in weak inversion, i = n ut ln(4) / r, 10 ua
xn1 vn vn VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xn2 vp vn ns VSS sg13_lv_nmos w=16u l=1u ng=8
xr1 ns VSS VSS rppd w=0.5u l=9u b=0
xp1 vp vp VDDD VDDD sg13_lv_pmos w=8u l=1u ng=4
xp2 vn vp VDDD VDDD sg13_lv_pmos w=8u l=1u ng=4
* start-up, nor(vn, enb) pulls vp low
xs1 s1 vn VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1
xs2 su enb s1 VDDD sg13_lv_pmos w=0.5u l=2u ng=1
xs3 su vn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs4 su enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs5 vp su VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
* off when disabled
xo1 vp EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xo2 vn enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xo3 VBIAS enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xo4 VBN enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* replica of the pair device, pair density at class-ab bias
xp3 VBIAS vp VDDD VDDD sg13_lv_pmos w=16u l=1u ng=8
xm1 VBIAS VBIAS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xc1 VBIAS VSS cap_cmim w=8u l=8u
* vbn reference, 20 ua in w=2u l=0.5u
xp4 VBN vp VDDD VDDD sg13_lv_pmos w=16u l=1u ng=8
xm2 VBN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xc2 VBN VSS cap_cmim w=15u l=15u
.ends
