vbias noise at the core's port in class b, the core's gate network on it
vdd vdd 0 dc {vdd} ac 0
vddd vddd 0 {vddd}
ven en 0 {vddd}
vho hold 0 0
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
* the core with its tank nodes on the rail's level: its gates at dc, their blocks at ac ground
vct ct 0 0.38
vtu vtune 0 0.45
xdut ct ct vbias vhold holdb vtune 0 core
.option method=gear reltol=1e-4
.control
set num_threads=1
* kit svaricap substrate diode: vj goes negative above about 55 c, as in the top bench
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.{$d}.dsubw[temp]=27
end
op
let vbias_v = v(vbias)
print vbias_v
noise v(vbias) vdd dec 10 1k 10meg
setplot noise1
let nv = 1e9 * onoise_spectrum
* 1 mhz is point 31 of the sweep from 1 khz
let vbias_nv_1mhz = nv[30]
let vbias_nv_100khz = nv[20]
let vbias_nv_10khz = nv[10]
let f_check = frequency[30]
print vbias_nv_1mhz vbias_nv_100khz vbias_nv_10khz f_check
.endc
.end
