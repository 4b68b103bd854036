class-b amplitude against vbias and vdd, core alone at mid tune
.param vb=0.75 vs=0.9
.option method=gear reltol=1e-4
vdd vdd 0 {vs}
vb vbias 0 {vb}
vtu vtune 0 0.45
vh holdb 0 pwl(0 0 10n 0 10.05n {vs})
xl tankp tankn vdd tank_inductor
xc tankp tankn vbias holdb vtune vdd 0 core
* buffer and detector inputs, estimated
cl1 tankp 0 15f
cl2 tankn 0 15f
.ic v(tankp)={vs+0.0005} v(tankn)={vs-0.0005}
.control
set num_threads=1
save v(tankp) v(tankn) i(vdd)
let k = 0
foreach b 0.70 0.72 0.73 0.74 0.75 0.76 0.78 0.80
  alterparam vb=$b
  reset
  tran 1p 40n 0 1p
  meas tran ap max v(tankp) from=32n to=40n
  meas tran am min v(tankp) from=32n to=40n
  meas tran idd avg i(vdd) from=32n to=40n
  let a = (ap - am) / 2
  let i_ma = -idd * 1e3
  echo "vbias $b: amp_se_v = $&a core_ma = $&i_ma"
end
foreach s 0.85 0.90 0.95
  alterparam vb=0.75
  alterparam vs=$s
  reset
  tran 1p 40n 0 1p
  meas tran ap max v(tankp) from=32n to=40n
  meas tran am min v(tankp) from=32n to=40n
  meas tran idd avg i(vdd) from=32n to=40n
  let a = (ap - am) / 2
  let i_ma = -idd * 1e3
  echo "vdd $s: amp_se_v = $&a core_ma = $&i_ma"
end
.endc
.end
