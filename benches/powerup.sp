power-up: every bias from a 1 us ramp of both supplies, the core on the rail at dc
.param en=1
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
* en rises with vddd when set
ven en0 0 pwl(0 0 1u {en*vddd})
ren en0 en 500
vho hold 0 0
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
xrail vdd vddd 0 enr vref vbp vct rail
* the core with the inductor at dc: the pair on the real vbias, no 10 ghz node
rlp tankp vct 1.309
rln tankn vct 1.309
vtu vtune 0 0.45
xcore tankp tankn vbias vhold holdb vtune 0 core
* buffer and detector mirror gates on vbn
xn1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
.option method=gear reltol=1e-4
.save v(vref) v(vct) v(vbias) v(vhold) v(vbn) v(xbias.vf)
.control
set num_threads=1
* kit svaricap substrate diode: vj goes negative above about 55 c, as in the top bench
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xcore.{$d}.dsubw[temp]=27
end
tran 2n 14u 0 5n
* final values: the last microsecond of the run; each must hold within 0.1% (0.1 mV
* for one that is off) of the microsecond before, or the run is too short to judge
let tend = time[length(time) - 1]
let unsettled = 0
let worst = 0
* each bias: the last time it is more than 1% from its final value (1 mV for one
* that is off, final 0); a final still moving counts as the whole run. vf is
* vbias's filter, which must be ready in standby too
foreach node vref vct vbias vhold vbn xbias.vf
  meas tran fin avg v($node) from=13u to=14u
  meas tran before avg v($node) from=12u to=13u
  let tol = 0.01 * abs(fin)
  let tol = (tol gt 1m) ? tol : 1m
  let unsettled = unsettled + (abs(fin - before) gt 0.1 * tol)
  let e = abs(v($node) - fin) - tol
  let ns = 1e9 * vecmax((e gt 0) * time)
  echo "$node: final $&fin V, last outside 1% at $&ns ns"
  let worst = (ns gt worst) ? ns : worst
end
let powerup_ns = (unsettled gt 0) ? 1e9 * tend : worst
print unsettled powerup_ns
.endc
.end
