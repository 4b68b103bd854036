detector tracking from a tank-like source, amplitude stepped 0.15 to 0.45 V
* single gain, least-squares over 0.15 to 0.45 V, fitted at tt
.param gdet=0.6076
.param vct=0.45
vgdet gd 0 {gdet}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
* vbn as in the bias block: 20 uA into a diode
vref vr 0 {vddd}
iref vr vbn 20u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
* single-ended peak amplitude, rising steps of 5 ns after 6 ns at the first
vamp amp 0 pwl(0 0.15 6n 0.15 6.02n 0.20 11n 0.20 11.02n 0.25 16n 0.25 16.02n 0.30 21n 0.30
+ 21.02n 0.35 26n 0.35 26.02n 0.40 31n 0.40 31.02n 0.45 36n 0.45)
bsp sp 0 v={vct}+v(amp)*sin(6.283185307e10*time)
bsn sn 0 v={vct}-v(amp)*sin(6.283185307e10*time)
* tank source impedance per side, ac probe in vin
vin sp spx dc 0 ac 1
rsp spx inp 160
rsn sn inn 160
xdut vdd vddd 0 inp inn det rep vbn detector
* comparator sampling caps
xld det 0 cap_cmim w=10u l=10u
xlr rep 0 cap_cmim w=10u l=10u
.option method=gear reltol=1e-4
.save v(det) v(rep) v(gd) i(vdd) i(vddd) i(vin) v(inp) v(xdut.gp)
.control
set num_threads=1
tran 1p 36n 0 1p
let vd = v(det) - v(rep)
meas tran d1 avg vd from=5.6n to=6n
meas tran d2 avg vd from=10.6n to=11n
meas tran d3 avg vd from=15.6n to=16n
meas tran d4 avg vd from=20.6n to=21n
meas tran d5 avg vd from=25.6n to=26n
meas tran d6 avg vd from=30.6n to=31n
meas tran d7 avg vd from=35.6n to=36n
meas tran rep_v avg v(rep) from=35.6n to=36n
meas tran det_v avg v(det) from=35.6n to=36n
meas tran idd avg i(vdd) from=35.6n to=36n
meas tran iddd avg i(vddd) from=35.6n to=36n
let idd_ua = -1e6*idd
let iddd_ua = -1e6*iddd
let rd = vector(7)
let rd[0] = d1
let rd[1] = d2
let rd[2] = d3
let rd[3] = d4
let rd[4] = d5
let rd[5] = d6
let rd[6] = d7
let av = 0.15 + 0.05*vector(7)
let gfit = mean(rd*av)/mean(av*av)
let g = v(gd)[0]
let err = 100*abs(rd - g*av)/(g*av)
let error_pct = vecmax(err)
echo "least-squares gain $&gfit"
print error_pct idd_ua iddd_ua
ac lin 1 10g 10g
let cin_ff = 1e15*imag(i(vin)/v(inp))/(2*pi*1e10)
print cin_ff
.endc
