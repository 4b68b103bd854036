buffer LO swing into the divider load from a tank-like source
.param vct=0.45 amp=0.25
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
* vbn as in the bias block: 20 uA into a diode
vref vr 0 {vddd}
iref vr vbn 20u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
* tank at vct, 10 GHz, through its source impedance per side, ac probe in vin
bsp sp 0 v={vct}+{amp}*sin(6.283185307e10*time)
bsn sn 0 v={vct}-{amp}*sin(6.283185307e10*time)
vin sp spx dc 0 ac 1
rsp spx inp 160
rsn sn inn 160
xdut vdd vddd 0 inp inn outp outn vbn buffer
* divider load, 30 fF each
xlp outp 0 cap_cmim w=4.47u l=4.47u
xln outn 0 cap_cmim w=4.47u l=4.47u
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) i(vdd) i(vddd) i(vin)
.control
set num_threads=1
tran 0.5p 5n 0 0.5p
let vout = v(outp) - v(outn)
* twenty whole cycles after settling
meas tran out_max max vout from=3n to=5n
meas tran out_min min vout from=3n to=5n
meas tran out_cm avg v(outp) from=3n to=5n
meas tran out_low min v(outp) from=3n to=5n
meas tran out_high max v(outp) from=3n to=5n
meas tran idd avg i(vdd) from=3n to=5n
meas tran iddd avg i(vddd) from=3n to=5n
let lo_swing_v = (out_max - out_min)/2
let idd_ma = -1e3*idd
let iddd_ua = -1e6*iddd
print lo_swing_v idd_ma iddd_ua
ac lin 1 10g 10g
let cin_ff = 1e15*imag(i(vin)/v(inp))/(2*pi*1e10)
print cin_ff
.endc
