saddle_tank top, start-up and class b at mid tune
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.45
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
.include $ROOT/benches/whole_circuit.inc
.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(xdut.xcore.g1) v(xdut.vct) v(vdd) v(vddd) i(vdd) i(vddd)
* kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
* the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.xcore.{$d}.dsubw[temp]=27
end
* 2 ps steps: the lo swing reads 0.6% and settling 0.3 ns off 1 ps steps, at half the cpu time
tran 2p 60n 0 2p
let pwr = -(v(vdd) * i(vdd) + v(vddd) * i(vddd))
meas tran pavg avg pwr from=50n to=60n
let power_mw = pavg * 1e3
echo "power_mw = $&power_mw"
meas tran vct_v avg v(xdut.vct) from=50n to=60n
let vgs1 = v(xdut.xcore.g1)
let vgd1 = v(xdut.xcore.g1) - v(xdut.tankp)
let vds1 = v(xdut.tankp)
meas tran peak_vgs_v max vgs1
meas tran peak_vgd_v max vgd1
meas tran peak_vds_v max vds1
meas tran class_b_vgs_v max vgs1 from=50n to=60n
meas tran class_b_vds_v max vds1 from=50n to=60n
set wr_singlescale
set wr_vecnames
wrdata top.dat v(xdut.tankp) v(xdut.tankn) v(outp) v(outn)
.endc
.end
