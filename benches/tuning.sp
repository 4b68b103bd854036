saddle_tank tuning, three tune points at each end of the supply range
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.1 vsup=0.85
.option method=gear reltol=1e-4
* each supply end held for the whole run: after a vdd step vct settles for longer than the run
vdd vdd 0 {vsup}
.include $ROOT/benches/whole_circuit.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tankp) v(xdut.tankn) v(vdd)
foreach vs 0.85 0.95
  foreach vt 0.1 0.45 0.8
    alterparam vsup=$vs
    alterparam vtune=$vt
    reset
    * kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
    * the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
    foreach d xva xvb xvc xvd xve xvf xvg
      alter @d.xdut.xcore.{$d}.dsubw[temp]=27
    end
    * 2 ps steps read the frequency 0.4% and the amplitude 1% under 1 ps steps, at half the cpu time
    tran 2p 60n 0 2p
    wrdata tune_{$vs}_{$vt}.dat v(xdut.tankp) v(xdut.tankn) v(vdd)
  end
end
.endc
.end
