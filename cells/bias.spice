.subckt bias VDD VDDD VSS EN HOLD THOLD VREF VBIAS VHOLD HOLDB VBN VBP ENR
* hold logic on vddd, holdb = !(enr & (hold | thold))
xh1 HOLDB ENR VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xh2 HOLDB HOLD hx VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xh3 hx THOLD VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xh4 HOLDB ENR hy VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh5 hy HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xh6 hy THOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* enable inverter
xe1 enb EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xe2 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference, always on: 4 ua unit = (vsg_p - vgs_n) / rc
* the unit runs about 9% low at ss_cold and 4% high at ff_hot
xr1 VSS VSS rb rb sg13_lv_pmos w=10u l=1u ng=1
xr2 d2 rb rc VSS sg13_lv_nmos w=10u l=2u ng=1
xr3 rc VSS VSS rppd w=0.5u l=73u b=0
xm1 VBP VBP VDDD VDDD sg13_lv_pmos w=2u l=1u ng=1
xm2 m2 VBP VDDD VDDD sg13_lv_pmos w=2u l=1u ng=1
* self-cascodes: the wide upper device holds the lower one's vds, so that
* neither the unit nor rb follows vddd
xr2c VBP rb d2 VSS sg13_lv_nmos w=40u l=2u ng=4
xm2c rb VBP m2 VDDD sg13_lv_pmos w=8u l=1u ng=4

* start-up: kick VBP low until a copy of the unit beats a weak sink
xs1 rk VBP VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1
xs2 rk VDDD VSS VSS sg13_lv_nmos w=0.3u l=60u ng=1
xs3 su rk VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xs4 su rk VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs5 VBP su VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* vref, 5.2 ua into rppd: a v-to-i of its own, rb less the vgs of an nmos short
* enough that its process shift is the pmos level's, so vref holds over process
* and rises about 6% from 27 to 85 c, as the class-b amplitude needs; a fifth of
* the v-to-i resistor is rsil, whose tempco holds that rise down
xq1 qn rb qs VSS sg13_lv_nmos w=8u l=0.5u ng=2
xq1c qd rb qn VSS sg13_lv_nmos w=32u l=1u ng=8
xq3 qs qt VSS rppd w=0.5u l=311u b=0
xq4 qt VSS VSS rsil w=0.5u l=200u b=13
xq2 qm qd VDDD VDDD sg13_lv_pmos w=2u l=2u ng=1
xq2c qd qd qm VDDD sg13_lv_pmos w=8u l=2u ng=4
xm3 m3 qd VDDD VDDD sg13_lv_pmos w=12u l=2u ng=6
xm3c vr qd m3 VDDD sg13_lv_pmos w=48u l=2u ng=24
xr4 vr VSS VSS rppd w=0.5u l=157.5u b=0

* reference filter, 1.1 mohm and 2 pf: 70 khz; more cap would slow vref's
* power-up through xr4, a larger resistor would turn the rail pair's gate leakage
* into an offset
xf1 vr VREF VSS rhigh w=0.5u l=92u b=3
xf2 VREF VSS cap_cmim w=37u l=37u
* bypassed in standby, and after power-up until pd crosses (about 3 us at ss_cold),
* so that VREF is settled whenever en rises
xf3 vr byp VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1

* power-up timers on vddd: pe enables the pair and the rail's feed-forward (about
* 1.2 us at ss_cold), pd, later, ends the bypass of both filters
xd1 VDDD pd VSS rhigh w=0.5u l=92u b=39
xd2 pd VSS cap_cmim w=8u l=8u
xd11 VDDD pe VSS rhigh w=0.5u l=92u b=19
xd12 pe VSS cap_cmim w=5u l=5u
* two inverters sharpen each slow crossing; the first is long and narrow, for
* little current while the timer crosses
xd7 pdn pd VDDD VDDD sg13_lv_pmos w=0.3u l=2u ng=1
xd8 pdn pd VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
xd9 pdq pdn VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xd10 pdq pdn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xd13 pen pe VDDD VDDD sg13_lv_pmos w=0.3u l=2u ng=1
xd14 pen pe VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
xd15 peq pen VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xd16 peq pen VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* byp = !(en & pd), the filters' bypass
xd3 byp pdq VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xd4 byp EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xd5 byp pdq bx VSS sg13_lv_nmos w=1u l=0.13u ng=1
xd6 bx EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xd17 bypn byp VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xd18 bypn byp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ready: enr = en and pe, the gates' and the rail feed-forward's enable, so that
* the pair draws nothing until vbias is ready
xe3 enrb peq VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xe4 enrb EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xe5 enrb peq ex VSS sg13_lv_nmos w=1u l=0.13u ng=1
xe6 ex EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xe7 ENR enrb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xe8 ENR enrb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* vbias replica, pair fingers at 14 ua/um: one always on, so the filter is ready in
* standby, four more with en for a stiff node under the released gates' charge
* every source as the switched ones below, the always-on part behind switches held
* on, so that all run at one drop and density
xm4 va VBP VDDD VDDD sg13_lv_pmos w=8u l=1u ng=4
xa1 raw VSS va VDDD sg13_lv_pmos w=4u l=0.13u ng=4
xm10 raw VBP vc VDDD sg13_lv_pmos w=6u l=1u ng=3
xa2 vc VSS VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=6
xb1 d1 raw VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xb4 d4 raw VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* drain switches alike, so both parts run at one density and vds
xk1 raw VDDD d1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xk2 raw EN d4 VSS sg13_lv_nmos w=8u l=0.13u ng=4
* the switched sources: 4/7 switched at the drain, 3/7 at the source, so that
* their gate charges at the enable edge cancel on vbp
xm7 vbs VBP VDDD VDDD sg13_lv_pmos w=32u l=1u ng=16
xw1 raw enb vbs VDDD sg13_lv_pmos w=16u l=0.13u ng=16
xm8 raw VBP vd VDDD sg13_lv_pmos w=24u l=1u ng=12
xw3 vd enb VDDD VDDD sg13_lv_pmos w=48u l=0.13u ng=24

* filter at the common node, 160 kohm and 40 pf, 25 khz: at 1 mhz the resistor's
* own noise, 1/(w^2 r c^2), is about 100 ohm's
xf4 raw vf VSS rhigh w=0.5u l=49u b=0
xf5 vf VSS cap_cmim w=163u l=163u
* bypassed with vref, so it is settled whenever en rises
xf6 raw bypn vf raw sg13_lv_pmos w=4u l=0.13u ng=2
xf7 raw byp vf VSS sg13_lv_nmos w=4u l=0.13u ng=2

* raw feed: s high while enr is low, the gates are held or the filter is bypassed,
* falling 30 to 80 ns after all three end, so the hold current and the released
* gates' charge go to the raw replica and never to the filter
xr5 s ENR VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xr6 s HOLDB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xr11 s bypn VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xr7 s sr VSS rhigh w=0.5u l=35u b=1
xr8 sr ENR sx VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr9 sx HOLDB sy VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr12 sy bypn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr10 s VSS cap_cmim w=14u l=14u
xi1 sa s VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xi2 sa s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi3 sq sa VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xi4 sq sa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xi13 sb sq VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xi14 sb sq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xi19 sc sb VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2
xi20 sc sb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xi25 sd sc VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xi26 sd sc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* rg = enr and s and neither hold input: raw to the gates from release; during the
* hold the port floats up with the held gates, so that raw never carries the hold
* current; the hold inputs, not holdb, so that no glitch at the enable edge dumps raw
xi5 rq HOLD rw VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xi6 rw THOLD VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xi7 rq HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi8 rq THOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi9 rgb ENR VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xi10 rgb rq VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xi11 rgb sc VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xi12 rgb ENR rx VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xi15 rx rq ry VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xi16 ry sc VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xi17 rg rgb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xi18 rg rgb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* each pmos half's gate through a pass gate as slow as the inverter to its nmos
* half, so that both halves switch at once and their charges cancel
xi21 rgb VDDD rgd VSS sg13_lv_nmos w=2u l=0.13u ng=1
xi22 rgb VSS rgd VDDD sg13_lv_pmos w=4u l=0.13u ng=1
xi23 sc VDDD scd VSS sg13_lv_nmos w=2u l=0.13u ng=1
xi24 sc VSS scd VDDD sg13_lv_pmos w=4u l=0.13u ng=1

* port switches, transmission gates with their halves alike
xp1 VBIAS rgd raw raw sg13_lv_pmos w=16u l=0.13u ng=8
xp2 VBIAS rg raw VSS sg13_lv_nmos w=16u l=0.13u ng=8
* the filter's: its 4ktr reaches the gates unfiltered
xp3 VBIAS scd vf vf sg13_lv_pmos w=24u l=0.13u ng=12
xp4 VBIAS sd vf VSS sg13_lv_nmos w=24u l=0.13u ng=12
* gates to vss until enr: at vbias the pair would start
xp5 VBIAS enrb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* 0.3 pf on the port takes the switches' edges; the held gates charge it through
* their 3 k resistors, so more would slow the hold
xc2 VBIAS VSS cap_cmim w=14u l=14u

* vhold: half finger at 28 ua/um, always on so that it is ready at the enable edge
* the cmim gives the hold switches' charge, 1 pc for about 20 mv
xm5 VHOLD VBP VDDD VDDD sg13_lv_pmos w=14u l=1u ng=7
xb2 VHOLD VHOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xc3 VHOLD VSS cap_cmim w=129u l=129u
xc4 VHOLD VSS cap_cmim w=129u l=129u

* vbn, 20 ua in w=2u l=0.5u, on with en
xm6 vns VBP VDDD VDDD sg13_lv_pmos w=6u l=1u ng=3
xw2 VBN enb vns VDDD sg13_lv_pmos w=2u l=0.13u ng=1
xm9 VBN VBP vnt VDDD sg13_lv_pmos w=4u l=1u ng=2
xw4 vnt enb VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4
xb3 VBN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xo2 VBN enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xc5 VBN VSS cap_cmim w=15u l=15u
.ends
