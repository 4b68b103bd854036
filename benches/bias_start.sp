bias from enable: gates to the hold level, then released to vbias
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en0 0 pwl(0 0 1n 0 1.05n {vddd})
ren en0 en 500
vho ho0 0 pwl(0 {vddd} 11n {vddd} 11.05n 0)
rho ho0 hold 500
vth thold 0 0
xdut vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
* core gate network: 600 ff blocks to the tank at ac ground, 3 kohm rhigh to vbias,
* pmos hold switches as drawn in the core
xg1 g1 0 cap_cmim w=21u l=21u
xg2 g2 0 cap_cmim w=21u l=21u
xr1 g1 vbias 0 rhigh w=1u l=2u b=0
xr2 g2 vbias 0 rhigh w=1u l=2u b=0
xs1 g1 holdb vhold vhold sg13_lv_pmos w=32u l=0.13u ng=16
xs2 g2 holdb vhold vhold sg13_lv_pmos w=32u l=0.13u ng=16
* buffer and detector mirror gates on vbn
xn1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
.option method=gear reltol=1e-4
.save v(vbias) v(vhold) v(vref) v(g1) v(g2) v(vbn)
.control
set num_threads=1
tran 10p 100n 0 10p
meas tran vbias_v avg v(vbias) from=95n to=100n
meas tran vhold_v avg v(vhold) from=95n to=100n
meas tran vref_v avg v(vref) from=95n to=100n
meas tran vbn_v avg v(vbn) from=95n to=100n
meas tran g_hold avg v(g1) from=10.5n to=11n
* enable to both gates within 20 mv of their level at the end of the hold
let gap = max(abs(v(g1) - g_hold), abs(v(g2) - g_hold)) - 0.02
meas tran t_hold when gap=0 cross=last from=1n to=11n
let hold_ready_ns = (t_hold - 1n) * 1e9
* release to both gates within 10 mv of vbias, about 3% of amplitude
let gap2 = max(abs(v(g1) - vbias_v), abs(v(g2) - vbias_v)) - 0.01
meas tran t_rel when gap2=0 cross=last from=11n to=100n
let release_ns = (t_rel - 11n) * 1e9
print hold_ready_ns release_ns vbias_v vhold_v g_hold vref_v vbn_v
.endc
.end
