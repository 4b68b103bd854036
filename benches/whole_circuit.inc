vddd vddd 0 {vddd}
vss vss 0 0
vtu vtune 0 {vtune}
* en and hold through 500 ohm, 50 ps edges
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
* comparator with TEST_CLK stopped: top plates and mid level have no dc path,
* and its delay chains stall newton at reltol 1e-4; start them at their idle state
.ic v(xdut.xcmp.inp)={vddd/2} v(xdut.xcmp.inn)={vddd/2} v(xdut.xcmp.vcm)={vddd/2}
.nodeset v(xdut.xcmp.a1)=0 v(xdut.xcmp.a1b)={vddd} v(xdut.xcmp.a1dn)={vddd} v(xdut.xcmp.a2)=0
+ v(xdut.xcmp.a2b)={vddd} v(xdut.xcmp.b)={vddd} v(xdut.xcmp.bb)=0 v(xdut.xcmp.bd)={vddd}
+ v(xdut.xcmp.bdb)=0 v(xdut.xcmp.ckb)={vddd} v(xdut.xcmp.ckd)=0 v(xdut.xcmp.ckdb)={vddd}
+ v(xdut.xcmp.cki)=0 v(xdut.xcmp.d1)={vddd} v(xdut.xcmp.d2)=0 v(xdut.xcmp.d3)={vddd}
+ v(xdut.xcmp.d4)=0 v(xdut.xcmp.d5)={vddd} v(xdut.xcmp.d6)=0 v(xdut.xcmp.d7)={vddd} v(xdut.xcmp.d8)=0
+ v(xdut.xcmp.dn)={vddd} v(xdut.xcmp.dp)={vddd} v(xdut.xcmp.e1)={vddd} v(xdut.xcmp.e2)=0
+ v(xdut.xcmp.e3)={vddd} v(xdut.xcmp.e4)=0 v(xdut.xcmp.fx)={vddd} v(xdut.xcmp.hi)=0
+ v(xdut.xcmp.hib)={vddd} v(xdut.xcmp.lo)={vddd} v(xdut.xcmp.lob)=0 v(xdut.xcmp.na)=0
+ v(xdut.xcmp.nb)={vddd} v(xdut.xcmp.on)={vddd} v(xdut.xcmp.op)={vddd} v(xdut.xcmp.pc)=0
+ v(xdut.xcmp.pcb)={vddd} v(xdut.xcmp.s1)={vddd} v(xdut.xcmp.sl)=0 v(xdut.xcmp.slb)={vddd}
+ v(xdut.xcmp.sn)=0 v(xdut.xcmp.sp)=0 v(xdut.xcmp.sx)={vddd} v(xdut.xcmp.ta)=0
+ v(xdut.xcmp.tab)={vddd} v(xdut.xcmp.vmb)={vddd} v(xdut.xcmp.vmen)=0 v(xdut.xcmp.q)=0
+ v(xdut.xcmp.qb)={vddd}
