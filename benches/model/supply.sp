rail and bias at the class-b load: vct, vbias, vhold and the noise of vct
.include @HEADER@
.include @NETLIST@
vdd vdd 0 dc {vdd} ac 0
vddd vddd 0 {vddd}
ven en 0 {vddd}
vho hold 0 0
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
xrail vdd vddd 0 enr vref vbp vct rail
* the pair as a resistor, its class-b current at vct, as in the rail bench
rload vct 0 114
* next stage of vbias and vbn
xlb vbias 0 vbias 0 sg13_lv_nmos w=80u l=0.13u ng=40
.control
set num_threads=1
op
echo "vct = $&v(vct)"
echo "vbias = $&v(vbias)"
echo "vhold = $&v(vhold)"
noise v(vct) vdd dec 10 @NSTART@ @NSTOP@
* noise leaves its integrated plot current
setplot previous
set wr_singlescale
set wr_vecnames
wrdata supply_noise.dat onoise_spectrum
.endc
.end
