operating point of the core: amplitude and current against vct, bias density, pair width and gate coupling
* the core with its sizes as parameters; defaults are those of cells/core.spice
.subckt core_sweep TANKP TANKN VBIAS VHOLD HOLDB VTUNE VSS wp=80u ngp=40 cgw=20u
xm1 TANKP g1 VSS VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
xm2 TANKN g2 VSS VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
xcg1 TANKN g1 cap_cmim w={cgw} l={cgw}
xcg2 TANKP g2 cap_cmim w={cgw} l={cgw}
xrg1 g1 VBIAS VSS rhigh w=0.5u l=2u b=0
xrg2 g2 VBIAS VSS rhigh w=0.5u l=2u b=0
xs1 g1 HOLDB VHOLD VHOLD sg13_lv_pmos w=8u l=0.13u ng=4
xs2 g2 HOLDB VHOLD VHOLD sg13_lv_pmos w=8u l=0.13u ng=4
xcv1 TANKP v1 cap_cmim w=48u l=48u
xcv2 TANKN v2 cap_cmim w=48u l=48u
xrv1 v1 VSS VSS rhigh w=0.5u l=25u b=11
xrv2 v2 VSS VSS rhigh w=0.5u l=25u b=11
xva v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvb v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvc v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvd v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xve v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvf v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvg v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=6
cwp TANKP VSS 10f
cwn TANKN VSS 10f
cwg1 g1 VSS 3f
cwg2 g2 VSS 3f
.ends
* vbias and vhold from one pair finger at 14 and 28 ua/um (0.574 and 0.640 v at tt)
.param vct=0.38 vb=0.574 vh=0.640 vt=0.45
.option method=gear reltol=1e-4
vct ct 0 {vct}
vb vb0 0 pwl(0 0 50p {vb})
rb vb0 vbias 1k
vh vhold 0 {vh}
vhb holdb 0 pwl(0 1.2 50p 1.2 100p 0 10n 0 10.05n 1.2)
vtu vtune 0 {vt}
xl tankp tankn ct tank_inductor
xc tankp tankn vbias vhold holdb vtune 0 core_sweep
* buffer and detector inputs, 39 ff per side at rest (detector bench cin_ff plus buffer bench cin_ff)
cl1 tankp 0 39f
cl2 tankn 0 39f
.ic v(tankp)={vct+0.0005} v(tankn)={vct-0.0005}
.control
set num_threads=1
save v(tankp) v(tankn) i(vct)
* case: vct, vbias, pair width (um), fingers, gate block side (um), vtune
compose cvct values 0.34 0.36 0.38 0.40 0.38 0.38 0.38 0.38 0.38 0.38 0.38 0.38
compose cvb values 0.574 0.574 0.574 0.574 0.547 0.607 0.574 0.574 0.574 0.574 0.574 0.574
compose cwp values 80 80 80 80 80 80 60 100 80 80 80 80
compose cgw values 20 20 20 20 20 20 20 20 14 28 20 20
compose cvt values 0.45 0.45 0.45 0.45 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.8
let k = 0
while k lt length(cvct)
  let a_vct = cvct[k]
  let a_vb = cvb[k]
  let a_wp = cwp[k] * 1e-6
  let a_ng = cwp[k] / 2
  let a_cg = cgw[k] * 1e-6
  let a_vt = cvt[k]
  alterparam vct = $&a_vct
  alterparam vb = $&a_vb
  alterparam vt = $&a_vt
  alterparam core_sweep wp = $&a_wp
  alterparam core_sweep ngp = $&a_ng
  alterparam core_sweep cgw = $&a_cg
  reset
  tran 1p 40n 0 1p
  let vd = v(tankp) - v(tankn)
  let ap = -1
  let am = -1
  let ict = 0
  meas tran ap max v(tankp) from=32n to=40n
  meas tran am min v(tankp) from=32n to=40n
  meas tran ict avg i(vct) from=32n to=40n
  let e30 = -1
  let e40 = -1
  meas tran e30 max vd from=29n to=30n
  meas tran e40 max vd from=39n to=40n
  let trend = e40 / e30
  meas tran ta when vd=0 rise=1 td=32n
  meas tran tb when vd=0 rise=71 td=32n
  let f_ghz = 70 / (tb - ta) * 1e-9
  let amp = (ap - am) / 2
  let core_ma = -ict * 1e3
  let a_w = cwp[k]
  let a_b = cgw[k]
  echo "case $&k: vct $&a_vct vbias $&a_vb width $&a_w block $&a_b vtune $&a_vt: amp_se_v = $&amp core_ma = $&core_ma f_ghz = $&f_ghz trend_40_30 = $&trend"
  let k = k + 1
end
.endc
.end
