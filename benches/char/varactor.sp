varactor branch c-v and q at 10 ghz, and the tank's differential resistance at both tune ends
.param vt=0.45
vt vtune 0 {vt}
* branch alone: coupling caps, svaricap groups and bias as in the core
xcv1 p v1 cap_cmim w=48u l=48u
xcv2 n v2 cap_cmim w=48u l=48u
xrv1 v1 0 0 rhigh w=1.5u l=2u b=0
xrv2 v2 0 0 rhigh w=1.5u l=2u b=0
xva v1 vtune v2 0 sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvb v1 vtune v2 0 sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvc v1 vtune v2 0 sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvd v1 vtune v2 0 sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xve v1 vtune v2 0 sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvf v1 vtune v2 0 sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvg v1 vtune v2 0 sg13_hv_svaricap l=0.3u w=9.74u Nx=6
vp p 0 dc 0.38 ac 0.5
vn n 0 dc 0.38 ac -0.5
* whole tank with the pair at rest (gates at vss), buffer and detector inputs as capacitors
vct ct 0 0.38
vb vbias 0 0
vh vhold 0 0.64
vhb holdb 0 1.2
xl tankp tankn ct tank_inductor
xc tankp tankn vbias vhold holdb vtune 0 core
cl1 tankp 0 39f
cl2 tankn 0 39f
* 0.5 a differential
iac 0 tankp dc 0 ac 0.5
iacn tankn 0 dc 0 ac 0.5
.control
set num_threads=1
foreach v 0.1 0.2 0.3 0.45 0.6 0.7 0.8
  alterparam vt=$v
  reset
  ac lin 1 10g 10g
  let y = -i(vp)
  let c_ff = imag(y) / (2 * pi * 1e10) * 1e15
  let q = imag(y) / real(y)
  echo "vtune $v: branch_cdiff_ff = $&c_ff branch_q = $&q"
end
foreach v 0.1 0.45 0.8
  alterparam vt=$v
  reset
  ac lin 2001 8g 12g
  let z = v(tankp) - v(tankn)
  let zm = mag(z)
  meas ac zpk max zm
  meas ac f0 max_at zm
  let ph = cph(z)
  let dph = deriv(ph)
  meas ac slope find dph at=f0
  let ql = -f0 * slope / 2
  let rdiff = zpk / 0.5
  let f0_ghz = f0 / 1e9
  echo "vtune $v: f0_ghz = $&f0_ghz rdiff_ohm = $&rdiff loaded_q = $&ql"
end
.endc
.end
