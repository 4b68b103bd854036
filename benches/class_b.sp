saddle_tank class b once vct has settled, bottom of the tune range
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.1
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
.include $ROOT/benches/whole_circuit.inc
.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vct)
* kit svaricap substrate diode: held at 27 c, as in the top bench
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.xcore.{$d}.dsubw[temp]=27
end
* 2 ps steps: the amplitude reads about 0.6% under 1 ps steps, at half the cpu time
tran 2p 100n 0 2p
set wr_singlescale
set wr_vecnames
wrdata class_b.dat v(xdut.tankp) v(xdut.tankn) v(xdut.vct)
.endc
.end
