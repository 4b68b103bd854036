rail loop gain at standby, class-B and hold load, supply rejection and noise
.param en=1
vdd vdd 0 dc {vdd} ac 0
vddd vddd 0 {vddd}
ven en0 0 {en*vddd}
ren en0 en 500
vho hold 0 0
vth thold 0 0
xbias vdd vddd 0 en hold thold vrb vbias vhold holdb vbn vbp enr bias
* loop injection between the reference and the rail's reference input; the error
* amplifier is a symmetric pair, so vct / vrr = t / (1 + t) with the loop closed
vinj vrr vrb dc 0 ac 1
xdut vdd vddd 0 enr vrr vbp vct rail
* the pair as a resistor: at class b it draws 3.2 ma at 0.365 v, and its current
* moves with vct about as a 110 ohm resistor would
rload vct 0 1e9
* next stage of vbias and vbn
xlb vbias 0 vbias 0 sg13_lv_nmos w=80u l=0.13u ng=40
.option method=gear reltol=1e-4
.save v(vct) v(vrr) v(vddd)
.control
set num_threads=1
* standby, class-b and hold loads
alter ven dc=0
alter rload 1e9
op
set vct0 = "$&v(vct)"
set vdddset = "$&v(vddd)"
ac dec 40 10k 3g
let tl = (v(vct)/v(vrr))/(1-v(vct)/v(vrr))
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac f0 when tdb=0 fall=1
meas ac p0 find tph at=f0
set pm0 = "$&p0"
set fc0 = "$&f0"

alter ven dc=$vdddset
alter rload 114
op
set vct1 = "$&v(vct)"
ac dec 40 10k 3g
let tl = (v(vct)/v(vrr))/(1-v(vct)/v(vrr))
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac f1 when tdb=0 fall=1
meas ac p1 find tph at=f1
set pm1 = "$&p1"
set fc1 = "$&f1"

alter rload 73
op
set vct2 = "$&v(vct)"
ac dec 40 10k 3g
let tl = (v(vct)/v(vrr))/(1-v(vct)/v(vrr))
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac f2 when tdb=0 fall=1
meas ac p2 find tph at=f2
set pm2 = "$&p2"
set fc2 = "$&f2"

* supply rejection and noise at the class-b load
alter rload 114
alter vinj acmag=0
alter vdd acmag=1
op
ac dec 20 10 2meg
let rej = -db(v(vct))
meas ac rmin min rej from=10 to=1meg
meas ac r1m find rej at=1meg
set rmin = "$&rmin"
set r1m = "$&r1m"
alter vdd acmag=0
delete all
noise v(vct) vdd lin 1 1meg 1meg
let n1m = onoise_spectrum
set n1m = "$&n1m"

let pm_standby_deg = 180 + $pm0
let pm_class_b_deg = 180 + $pm1
let pm_hold_deg = 180 + $pm2
let phase_margin_deg = min(min(pm_standby_deg, pm_class_b_deg), pm_hold_deg)
let crossing_standby_mhz = $fc0 / 1e6
let crossing_mhz = $fc1 / 1e6
let crossing_hold_mhz = $fc2 / 1e6
let psrr_db = $r1m
let psrr_min_db = $rmin
let noise_nv = $n1m * 1e9
let vct_standby_v = $vct0
let vct_v = $vct1
let vct_hold_v = $vct2
print phase_margin_deg pm_standby_deg pm_class_b_deg pm_hold_deg
print crossing_mhz crossing_standby_mhz crossing_hold_mhz
print psrr_db psrr_min_db noise_nv vct_v vct_standby_v vct_hold_v
.endc
.end
