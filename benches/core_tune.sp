core at the top of the tune range, with the inductor and its real loads
* rail from a source at its regulated level; bias block for vbias, vhold and the hold logic
.param vct=0.375
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vct vct0 0 {vct}
rct vct0 ct 0.5
vtu vtune 0 0.8
ven en0 0 pwl(0 0 50p {vddd})
ren en0 en 500
vho ho0 0 pwl(0 {vddd} 10n {vddd} 10.05n 0)
rho ho0 hold 500
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
xl tankp tankn ct tank_inductor
xdut tankp tankn vbias vhold holdb vtune 0 core
* next stages: buffer with its divider load, detector
xbuf vdd vddd 0 tankp tankn outp outn vbn buffer
xlp outp 0 cap_cmim w=4.47u l=4.47u
xln outn 0 cap_cmim w=4.47u l=4.47u
xdet vdd vddd 0 tankp tankn det rep vbn detector
* 1 mv across the tank at t = 0, with no inductor current
ikick tankn tankp pwl(0 0 1p 50.7u 10p 50.7u 11p 0)
.option method=gear reltol=1e-4
.include $ROOT/cells/bias.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/detector.spice
.control
set num_threads=1
save v(tankp) v(tankn)
* kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
* the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.{$d}.dsubw[temp]=27
end
tran 1p 30n 0 1p
let vd = v(tankp) - v(tankn)
meas tran e1 max vd from=22n to=23n
meas tran e2 max vd from=29n to=30n
let drift = abs(e2 / e1 - 1)
if drift gt 0.05
  echo "ring not steady: envelope moved $&drift over 22 to 30 ns"
  quit 1
end
meas tran ta when vd=0 rise=1 td=22n
meas tran tb when vd=0 rise=71 td=22n
let freq_max_ghz = 70 / (tb - ta) * 1e-9
meas tran ap max v(tankp) from=22n to=30n
meas tran am min v(tankp) from=22n to=30n
let amp_v = (ap - am) / 2
echo "freq_max_ghz = $&freq_max_ghz"
echo "amp_v = $&amp_v"
.endc
.end
