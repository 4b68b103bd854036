reference levels against vddd, bias block alone with en high
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vddd}
vho hold 0 0
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbias vhold holdb vbn vbp enr bias
.control
set num_threads=1
let n = 0
foreach v 1.08 1.2 1.32
  let n = n + 1
  alter vddd dc=$v
  alter ven dc=$v
  op
  echo "vref_{$&n} = $&v(vref)"
  echo "vbias_{$&n} = $&v(vbias)"
  echo "vhold_{$&n} = $&v(vhold)"
  echo "vbn_{$&n} = $&v(vbn)"
end
.endc
.end
