bias start-up from enable, self-biased reference
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en0 0 pwl(0 0 1n 0 1.05n {vddd})
ren en0 en 500
vho hold 0 {vddd}
vth thold 0 0
xdut vdd vddd 0 en hold thold vbias holdb vbn bias
* the core gates sit at vdd through the start-up switches until release, so they are left out here
.control
set num_threads=1
tran 10p 100n 0 10p
meas tran vb_final find v(vbias) at=100n
meas tran vbn_final find v(vbn) at=100n
let vb_low = 0.95 * vb_final
meas tran t_up when v(vbias)=vb_low rise=1
let bias_start_ns = (t_up - 1n) * 1e9
let vbias_v = vb_final
echo "bias_start_ns = $&bias_start_ns"
echo "vbias_v = $&vbias_v"
.endc
.end
