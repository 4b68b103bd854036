saddle_tank class-b amplitude at mid tune, for mismatch samples
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.45
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
.include $ROOT/benches/whole_circuit.inc
.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn)
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.xcore.{$d}.dsubw[temp]=27
end
* 2 ps steps: the amplitude reads 0.6% under 1 ps steps, at half the cpu time
tran 2p 48n 0 2p
let vd = v(xdut.tankp) - v(xdut.tankn)
meas tran pp max v(xdut.tankp) from=40n to=48n
meas tran pm min v(xdut.tankp) from=40n to=48n
meas tran np max v(xdut.tankn) from=40n to=48n
meas tran nm min v(xdut.tankn) from=40n to=48n
meas tran e1 max vd from=40n to=41n
meas tran e2 max vd from=47n to=48n
* a ring still moving by over 2% in the window has no steady amplitude
let drift = abs(e2 / e1 - 1)
if drift gt 0.02
  echo "amplitude not steady: envelope moved $&drift over 40 to 48 ns"
  quit 1
end
let amp_v = (pp - pm + np - nm) / 4
let imbalance_v = abs(pp - pm - np + nm) / 2
echo "amp_v = $&amp_v"
echo "imbalance_v = $&imbalance_v"
.endc
.end
