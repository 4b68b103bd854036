open loop of the core: s-parameters over gate bias, gate coupling, drain load at the second harmonic, low-frequency noise
.include @HEADER@
.include @NETLIST@
.include @OPEN@
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vddd}
vho hold 0 0
vth thold 0 0
vtu vtune 0 dc @VTUNE@ ac 0
vct vct0 0 dc @VCT@ ac 0
* source impedance as in the transient
rct vct0 ct 0.5
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
* gate bias sweep as an offset on the bias block's own output
voff gb vbias dc 0
vr1 v1ref 0 0
vr2 v2ref 0 0
xl tankp tankn ct tank_inductor
xdut tankp tankn gb vhold holdb vtune 0 gatein v1ref v2ref core_open
xbuf vdd vddd 0 tankp tankn outp outn vbn buffer
xlp outp 0 cap_cmim w=4.47u l=4.47u
xln outn 0 cap_cmim w=4.47u l=4.47u
xdet vdd vddd 0 tankp tankn det rep vbn detector
* virtual ground at tankp (node iv); the loop is cut at tankn (node ii) between the tank
* and m1's gate block: port 1 drives the block, port 2 reads the tank
vp1 gatein tankp dc 0 ac 1 portnum 1 z0 50
vp2 tankn tankp dc 0 ac 1 portnum 2 z0 50

* gate coupling: a closed copy of the core driven differentially at its own gate bias
vkp kp 0 dc @VCT@ ac 0 180
vkn kn 0 dc @VCT@ ac 0
vkb kb 0 0
xk kp kn kb vhold holdb vtune 0 core

* common-mode load of the drains at the second harmonic: a closed copy of the tank
* with the pair cut off, both drains driven alike
icp 0 cp dc 0 ac 0
icn 0 cn dc 0 ac 0
vcb cb 0 0
vcc cct 0 @VCT@
xcl cp cn cct tank_inductor
xc cp cn cb vhold holdb vtune 0 core
xcbuf vdd vddd 0 cp cn coutp coutn vbn buffer
xclp coutp 0 cap_cmim w=4.47u l=4.47u
xcln coutn 0 cap_cmim w=4.47u l=4.47u
xcdet vdd vddd 0 cp cn cdet crep vbn detector
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
* the run; it hangs on the vtune source, so holding it at 27 c changes nothing else
foreach d xva xvb xvc xvd xve xvf xvg
  alter @d.xdut.{$d}.dsubw[temp]=27
  alter @d.xk.{$d}.dsubw[temp]=27
  alter @d.xc.{$d}.dsubw[temp]=27
end
op
set block = "$&v(vbias)"
echo "operating $&v(xdut.g1) $&v(tankp) $&v(tankn)"
alter icp acmag = 1
alter icn acmag = 1
ac lin @HPOINTS@ @HSTART@ @HSTOP@
let gate = v(xc.g1) / v(cp)
wrdata harmonic.dat real(v(cp)) imag(v(cp)) real(gate) imag(gate)
alter icp acmag = 0
alter icn acmag = 0

foreach v @BIASES@
  let offset = $v - $block
  alter voff dc = $&offset
  alter vkb dc = $v
  op
  sp lin @POINTS@ @FSTART@ @FSTOP@
  let Rbase = 50
  wrs2p open_{$v}.s2p
  alter vkp acmag = 1
  alter vkn acmag = 1
  ac lin 1 @FPROBE@ @FPROBE@
  let coupling = real(v(xk.g1) / v(kn))
  echo "coupling $v $&coupling"
  alter vkp acmag = 0
  alter vkn acmag = 0
end

* each varactor side's share of the tuning, at the class-b bias
alter voff dc = 0
alter vr1 dc = @STEP@
op
sp lin @POINTS@ @FSTART@ @FSTOP@
let Rbase = 50
wrs2p side_1.s2p
alter vr1 dc = 0
alter vr2 dc = @STEP@
op
sp lin @POINTS@ @FSTART@ @FSTOP@
let Rbase = 50
wrs2p side_2.s2p
alter vr2 dc = 0

* vct to the varactor gates, m1's gate and the centre tap, at the class-b bias
alter vp1 acmag = 0
alter vp2 acmag = 0
alter vct acmag = 1
op
ac dec 10 @NSTART@ @NSTOP@
wrdata transfer.dat real(v(xdut.v1)) imag(v(xdut.v1)) real(v(xdut.v2)) imag(v(xdut.v2)) real(v(xdut.g1)) imag(v(xdut.g1)) real(v(ct)) imag(v(ct))
alter vct acmag = 0

* low-frequency noise at the class-b bias, vct ideal: varactor gates and m1's gate
noise v(xdut.v1) vtu dec 10 @NSTART@ @NSTOP@
setplot previous
wrdata noise_v1.dat onoise_spectrum
noise v(xdut.v2) vtu dec 10 @NSTART@ @NSTOP@
setplot previous
wrdata noise_v2.dat onoise_spectrum
noise v(xdut.g1) vtu dec 10 @NSTART@ @NSTOP@
setplot previous
wrdata noise_gate.dat onoise_spectrum
.endc
.end
