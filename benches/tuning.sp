saddle_tank tuning, three tune points, vdd stepped 0.85 to 0.95 v
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.1
.option method=gear reltol=1e-4 rshunt=1e12
vdd vdd 0 pwl(0 0.85 40n 0.85 41n 0.95)
vddd vddd 0 {vddd}
vss vss 0 0
vtu vtune 0 {vtune}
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
xlp outp vss cap_cmim w=4.47u l=4.47u
xln outn vss cap_cmim w=4.47u l=4.47u
.ic v(xdut.tankp)=0.8505 v(xdut.tankn)=0.8495
.include $ROOT/benches/comparator_idle.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tankp) v(xdut.tankn) v(vdd)
* kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
* the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
alter @d.xdut.xcore.xva.dsubw[temp]=27
alter @d.xdut.xcore.xvb.dsubw[temp]=27
alter @d.xdut.xcore.xvc.dsubw[temp]=27
alter @d.xdut.xcore.xvd.dsubw[temp]=27
alter @d.xdut.xcore.xve.dsubw[temp]=27
tran 1p 70n 0 1p
wrdata tune_1.dat v(xdut.tankp) v(xdut.tankn) v(vdd)
alterparam vtune=0.45
reset
alter @d.xdut.xcore.xva.dsubw[temp]=27
alter @d.xdut.xcore.xvb.dsubw[temp]=27
alter @d.xdut.xcore.xvc.dsubw[temp]=27
alter @d.xdut.xcore.xvd.dsubw[temp]=27
alter @d.xdut.xcore.xve.dsubw[temp]=27
tran 1p 70n 0 1p
wrdata tune_2.dat v(xdut.tankp) v(xdut.tankn) v(vdd)
alterparam vtune=0.8
reset
alter @d.xdut.xcore.xva.dsubw[temp]=27
alter @d.xdut.xcore.xvb.dsubw[temp]=27
alter @d.xdut.xcore.xvc.dsubw[temp]=27
alter @d.xdut.xcore.xvd.dsubw[temp]=27
alter @d.xdut.xcore.xve.dsubw[temp]=27
tran 1p 70n 0 1p
wrdata tune_3.dat v(xdut.tankp) v(xdut.tankn) v(vdd)
.endc
.end
