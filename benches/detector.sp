detector tracking from a tank-like source, amplitude stepped 0.15 to 0.45 V
* single gain, least-squares over 0.15 to 0.45 V, fitted at tt
.param gdet=0.5838
vgdet gd 0 {gdet}
vdd vdd 0 {vdd}
iref vdd vbn 20u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
* single-ended peak amplitude, rising steps of 1.4 ns
vamp amp 0 pwl(0 0.15 1.4n 0.15 1.42n 0.20 2.8n 0.20 2.82n 0.25 4.2n 0.25 4.22n 0.30
+ 5.6n 0.30 5.62n 0.35 7.0n 0.35 7.02n 0.40 8.4n 0.40 8.42n 0.45 9.8n 0.45)
bsp sp 0 v={vdd}+v(amp)*sin(6.283185307e10*time)
bsn sn 0 v={vdd}-v(amp)*sin(6.283185307e10*time)
* tank source impedance per side
rsp sp inp 190
rsn sn inn 190
xdut vdd 0 inp inn det rep vbn detector
.option method=gear reltol=1e-4
.save v(det) v(rep) v(gd)
.control
set num_threads=1
tran 1p 9.8n 0 1p
let vd = v(det) - v(rep)
meas tran d1 avg vd from=1.2n to=1.4n
meas tran d2 avg vd from=2.6n to=2.8n
meas tran d3 avg vd from=4.0n to=4.2n
meas tran d4 avg vd from=5.4n to=5.6n
meas tran d5 avg vd from=6.8n to=7.0n
meas tran d6 avg vd from=8.2n to=8.4n
meas tran d7 avg vd from=9.6n to=9.8n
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
print error_pct
.endc
