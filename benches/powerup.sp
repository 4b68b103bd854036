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
meas tran f_vref avg v(vref) from=13u to=14u
meas tran d_vref avg v(vref) from=12u to=13u
let tol = 0.01 * abs(f_vref)
let tol = (tol gt 1m) ? tol : 1m
let unsettled = unsettled + (abs(f_vref - d_vref) gt 0.1 * tol)
let e_vref = abs(v(vref) - f_vref) - tol
let vref_ns = 1e9 * vecmax((e_vref gt 0) * time)
meas tran f_vct avg v(vct) from=13u to=14u
meas tran d_vct avg v(vct) from=12u to=13u
let tol = 0.01 * abs(f_vct)
let tol = (tol gt 1m) ? tol : 1m
let unsettled = unsettled + (abs(f_vct - d_vct) gt 0.1 * tol)
let e_vct = abs(v(vct) - f_vct) - tol
let vct_ns = 1e9 * vecmax((e_vct gt 0) * time)
meas tran f_vbias avg v(vbias) from=13u to=14u
meas tran d_vbias avg v(vbias) from=12u to=13u
let tol = 0.01 * abs(f_vbias)
let tol = (tol gt 1m) ? tol : 1m
let unsettled = unsettled + (abs(f_vbias - d_vbias) gt 0.1 * tol)
let e_vbias = abs(v(vbias) - f_vbias) - tol
let vbias_ns = 1e9 * vecmax((e_vbias gt 0) * time)
meas tran f_vhold avg v(vhold) from=13u to=14u
meas tran d_vhold avg v(vhold) from=12u to=13u
let tol = 0.01 * abs(f_vhold)
let tol = (tol gt 1m) ? tol : 1m
let unsettled = unsettled + (abs(f_vhold - d_vhold) gt 0.1 * tol)
let e_vhold = abs(v(vhold) - f_vhold) - tol
let vhold_ns = 1e9 * vecmax((e_vhold gt 0) * time)
meas tran f_vbn avg v(vbn) from=13u to=14u
meas tran d_vbn avg v(vbn) from=12u to=13u
let tol = 0.01 * abs(f_vbn)
let tol = (tol gt 1m) ? tol : 1m
let unsettled = unsettled + (abs(f_vbn - d_vbn) gt 0.1 * tol)
let e_vbn = abs(v(vbn) - f_vbn) - tol
let vbn_ns = 1e9 * vecmax((e_vbn gt 0) * time)
meas tran f_vf avg v(xbias.vf) from=13u to=14u
meas tran d_vf avg v(xbias.vf) from=12u to=13u
let tol = 0.01 * abs(f_vf)
let tol = (tol gt 1m) ? tol : 1m
let unsettled = unsettled + (abs(f_vf - d_vf) gt 0.1 * tol)
let e_vf = abs(v(xbias.vf) - f_vf) - tol
let vf_ns = 1e9 * vecmax((e_vf gt 0) * time)
* each bias: the last time it is more than 1% from its final value (1 mV for one
* that is off, final 0); a final still moving counts as the whole run. vf is
* vbias's filter, which must be ready in standby too
let m1 = (vref_ns gt vct_ns) ? vref_ns : vct_ns
let m2 = (vbias_ns gt vhold_ns) ? vbias_ns : vhold_ns
let m3 = (vbn_ns gt vf_ns) ? vbn_ns : vf_ns
let m4 = (m1 gt m2) ? m1 : m2
let m5 = (m3 gt m4) ? m3 : m4
let powerup_ns = (unsettled gt 0) ? 1e9 * tend : m5
print f_vref f_vct f_vbias f_vhold f_vbn f_vf unsettled
print vref_ns vct_ns vbias_ns vhold_ns vbn_ns vf_ns powerup_ns
.endc
.end
