vbias through a 10 ns hold: the bias block with the core's gate network
* dc values are class b, which op finds; the transient starts in standby
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en0 0 dc {vddd} pwl(0 0 1n 0 1.05n {vddd})
ren en0 en 500
vho ho0 0 dc 0 pwl(0 {vddd} 11n {vddd} 11.05n 0)
rho ho0 hold 500
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
* the core with its tank nodes on the rail's level: the pair at dc, the gate network as drawn
vct ct 0 0.39
vtu vtune 0 0.45
xdut ct ct vbias vhold holdb vtune 0 core
* buffer and detector mirror gates on vbn
xn1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
.option method=gear reltol=1e-4
.save v(vbias) v(xbias.vf) v(xbias.sc) v(vddd)
.control
set num_threads=1
* kit svaricap substrate diode: vj goes negative above about 55 c, as in the top bench
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.{$d}.dsubw[temp]=27
end
op
set vbias_final = "$&v(vbias)"
echo "class-b vbias from op: $vbias_final"
tran 10p 400n 0 50p
* from 20 ns after the release at 11 ns to the end, but for the nanosecond of the
* hand-over from the raw replica to the filter (the filter switch's control falls),
* whose switching spike is printed apart
let dev = abs(v(vbias) - $vbias_final)
meas tran t_hand when v(xbias.sc)=0.5*v(vddd) fall=last
let t1 = t_hand - 0.2n
let t2 = t_hand + 1n
if t1 gt 32n
  meas tran dev_a max dev from=31n to=$&t1
else
  let dev_a = 0
end
let t3 = (t2 gt 31n) ? t2 : 31n
meas tran dev_b max dev from=$&t3 to=400n
meas tran dev_hand max dev from=$&t1 to=$&t2
* the filter itself, which must not take the hold current or the gates' charge
let fdev = abs(v(xbias.vf) - $vbias_final)
meas tran fdev_max max fdev from=0 to=400n
let release_mv = 1e3 * ((dev_a gt dev_b) ? dev_a : dev_b)
let handover_spike_mv = 1e3 * dev_hand
let handover_ns = 1e9 * (t_hand - 11n)
let filter_shift_mv = 1e3 * fdev_max
let vbias_final = $vbias_final
print release_mv handover_spike_mv handover_ns filter_shift_mv vbias_final
.endc
.end
