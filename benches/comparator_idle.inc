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
