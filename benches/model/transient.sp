core from start-up into class b, then pulses on vtune, vct and vbias for the frequency's sensitivities
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
* rail from a source at its class-b level
vct vct0 0 @SUPPLY_WAVE@
rct vct0 ct 0.5
vtu vtune 0 @TUNE_WAVE@
ven en0 0 pwl(0 0 50p {vddd})
ren en0 en 500
vho ho0 0 pwl(0 {vddd} @RELEASE@ {vddd} @RELEASE_END@ 0)
rho ho0 hold 500
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
* vbias pulse, in series with the bias block's output
vstep gb vbias @BIAS_WAVE@
xl tankp tankn ct tank_inductor
xdut tankp tankn gb vhold holdb vtune 0 core
* next stages: buffer with its divider load, detector
xbuf vdd vddd 0 tankp tankn outp outn vbn buffer
xlp outp 0 cap_cmim w=4.47u l=4.47u
xln outn 0 cap_cmim w=4.47u l=4.47u
xdet vdd vddd 0 tankp tankn det rep vbn detector
* 1 mv across the tank at t = 0, with no inductor current
ikick tankn tankp pwl(0 0 1p 50.7u 10p 50.7u 11p 0)
.control
set num_threads=1
save v(tankp) v(tankn) v(ct) v(vtune) v(xdut.v1) v(xdut.v2) v(xdut.g1) v(xdut.g2)
* kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
* the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.{$d}.dsubw[temp]=27
end
tran 1p @STOP@ 0 1p
set wr_singlescale
set wr_vecnames
wrdata transient.dat v(tankp) v(tankn) v(ct) v(vtune) v(xdut.v1) v(xdut.v2) v(xdut.g1) v(xdut.g2)
.endc
.end
