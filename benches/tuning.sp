saddle_tank tuning, three tune points, vdd stepped 0.85 to 0.95 v
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.1
.option method=gear reltol=1e-4
vdd vdd 0 pwl(0 0.85 40n 0.85 41n 0.95)
.include $ROOT/benches/whole_circuit.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tankp) v(xdut.tankn) v(vdd)
* kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
* the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
let n = 0
foreach vt 0.1 0.45 0.8
  let n = n + 1
  alterparam vtune=$vt
  reset
  foreach d xva xvb xvc xvd xve xvf xvg
    alter @d.xdut.xcore.{$d}.dsubw[temp]=27
  end
  * 2 ps steps read the frequency 0.4% and the amplitude 1% under 1 ps steps, at half the cpu time
  tran 2p 70n 0 2p
  wrdata tune_{$&n}.dat v(xdut.tankp) v(xdut.tankn) v(vdd)
end
.endc
.end
