rail and reference start-up from a 1 us ramp of both supplies
.param en=1
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
* en rises with vddd when set
ven en0 0 pwl(0 0 1u {en*vddd})
ren en0 en 500
vho hold 0 0
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp bias
xdut vdd vddd 0 en vref vbp vct rail
* class-b pair as a resistor, 3.2 ma at 0.38 v, with en
xload vct sw 0 rppd w=10u l=4.57u b=0
xsw sw en 0 0 sg13_lv_nmos w=100u l=0.13u ng=50
.option method=gear reltol=1e-4
.save v(vct) v(vref) v(vdd) v(vddd) i(vdd) i(vddd)
.control
set num_threads=1
tran 1n 4u 0 2n
meas tran vct_final avg v(vct) from=3.8u to=4u
let outside = abs(v(vct) - vct_final) - 0.05 * vct_final
meas tran t_in when outside=0 cross=last
let vct_settle_ns = 1e9 * t_in
meas tran vref_final avg v(vref) from=3.8u to=4u
* supply power once settled; with en low this is the standby power
let supply_w = -(v(vdd) * i(vdd) + v(vddd) * i(vddd))
meas tran supply_avg avg supply_w from=3.8u to=4u
let supply_mw = 1e3 * supply_avg
print vct_settle_ns vct_final vref_final supply_mw
.endc
.end
