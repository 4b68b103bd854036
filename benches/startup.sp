rail and reference start-up from a 1 us ramp of both supplies, the core on the rail at dc
.param en=1
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
* en rises with vddd when set
ven en0 0 pwl(0 0 1u {en*vddd})
ren en0 en 500
vho hold 0 0
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
xdut vdd vddd 0 enr vref vbp vct rail
* the core with the inductor at dc: the pair's real dc current on the real vbias
rlp tankp vct 1.309
rln tankn vct 1.309
vtu vtune 0 0.45
xcore tankp tankn vbias vhold holdb vtune 0 core
* buffer and detector mirror gates on vbn
xn1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
.option method=gear reltol=1e-4
.save v(vct) v(vref) v(vdd) v(vddd) i(vdd) i(vddd)
.control
set num_threads=1
* kit svaricap substrate diode: vj goes negative above about 55 c, as in the top bench
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xcore.{$d}.dsubw[temp]=27
end
tran 2n 8u 0 5n
* vct judged against the value vref sets, the reference's own settled level (the
* pair does not load it), over the whole run, the enable of the pair after
* power-up included; outside at the end counts as the whole run
meas tran vref_final avg v(vref) from=7.8u to=8u
let outside = abs(v(vct) - vref_final) - 0.05 * vref_final
meas tran t_in when outside=0 cross=last
let n = length(time) - 1
let vct_settle_ns = 1e9 * ((outside[n] gt 0) ? time[n] : t_in)
meas tran vct_final avg v(vct) from=7.8u to=8u
* supply power once settled; with en low this is the standby power
let supply_w = -(v(vdd) * i(vdd) + v(vddd) * i(vddd))
meas tran supply_avg avg supply_w from=7.8u to=8u
let supply_mw = 1e3 * supply_avg
print vct_settle_ns vct_final vref_final supply_mw
.endc
.end
