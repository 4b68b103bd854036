class-b amplitude against vref forced from a source, bottom of the tune range, read 80 to 100 ns after en
.param vtune=0.1
vdd vdd 0 {vdd}
.include ../../../benches/whole_circuit.inc
vforce xdut.vref 0 0.4
.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.vct)
* kit svaricap substrate diode: held at 27 c, as in the top bench
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.xcore.{$d}.dsubw[temp]=27
end
let n = 0
foreach v 0.40 0.44
  let n = n + 1
  alter vforce dc=$v
  tran 2p 100n 0 2p
  meas tran pmax max v(xdut.tankp) from=80n to=100n
  meas tran pavg avg v(xdut.tankp) from=80n to=100n
  meas tran nmax max v(xdut.tankn) from=80n to=100n
  meas tran navg avg v(xdut.tankn) from=80n to=100n
  meas tran vct avg v(xdut.vct) from=80n to=100n
  let amp = pmax - pavg
  if nmax - navg lt amp
    let amp = nmax - navg
  end
  echo "vref_{$&n} = $v"
  echo "vct_{$&n} = $&vct"
  echo "amp_{$&n} = $&amp"
end
.endc
.end
