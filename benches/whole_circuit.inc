vddd vddd 0 {vddd}
vss vss 0 0
vtu vtune 0 {vtune}
* en and hold through 500 ohm, 50 ps edges; en rises at t = 0 from standby
ven en0 0 pwl(0 0 50p {vddd})
ren en0 en 500
vho ho0 0 pwl(0 {vddd} 10n {vddd} 10.05n 0)
rho ho0 hold 500
vtc tc0 0 0
rtc tc0 tclk 500
vth th0 0 0
rth th0 thold 500
vse se0 0 0
rse se0 sel 500
vrl ref_lo 0 0.5
vrh ref_hi 0 0.6
vrc ref_com 0 0.4
xdut vdd vddd vss en hold vtune outp outn tclk thold sel cmp ref_lo ref_hi ref_com saddle_tank
* divider load, 30 ff each
xlp outp vss cap_cmim w=4.47u l=4.47u
xln outn vss cap_cmim w=4.47u l=4.47u
* initial condition: 0.5 fc into the tank in the first 10 ps, 1 mv across its 0.5 pf,
* with no inductor current; an .ic on the tank nodes would leave 0.4 ma in the inductor
ikick xdut.tankn xdut.tankp pwl(0 0 1p 50.7u 10p 50.7u 11p 0)
