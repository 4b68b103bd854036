saddle_tank in standby: the tank kicked with en low must decay, the pair off
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.45
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vtu vtune 0 {vtune}
* en, hold and the test inputs low: standby
ven en 0 0
vho hold 0 0
vtc tclk 0 0
vth thold 0 0
vse sel 0 0
vrl ref_lo 0 0.5
vrh ref_hi 0 0.6
vrc ref_com 0 0.4
xdut vdd vddd vss en hold vtune outp outn tclk thold sel cmp ref_lo ref_hi ref_com saddle_tank
xlp outp vss cap_cmim w=4.47u l=4.47u
xln outn vss cap_cmim w=4.47u l=4.47u
* the top bench's kick: 0.5 fc into the tank in the first 10 ps, 1 mv across its 0.5 pf
ikick xdut.tankn xdut.tankp pwl(0 0 1p 50.7u 10p 50.7u 11p 0)
.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vbias)
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.xcore.{$d}.dsubw[temp]=27
end
tran 2p 40n 0 2p
let vd = abs(v(xdut.tankp) - v(xdut.tankn))
meas tran kick_v max vd from=0 to=1n
meas tran amp_v max vd from=30n to=40n
meas tran vbias_v max v(xdut.vbias) from=0 to=40n
let kick_mv = 1e3 * kick_v
let standby_amp_mv = 1e3 * amp_v
print kick_mv standby_amp_mv vbias_v
.endc
.end
