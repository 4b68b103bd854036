frequency against vct and the gates' bias level, core with its real loads at mid tune
* a +30 mv step on vct, then in a third run a +10 mv step between the bias block's vbias
* and the core's, each 40 ns after en; frequency from rising zero crossings of the tank,
* 90 cycles before the step, 10 to 20 ns after it (fast) and 50 to 60 ns after it (settled)
* each against a first run with no step, so that what still settles after the release drops out
.param vct=0.375
.param dvct=0 dgate=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vct vct0 0 pwl(0 {vct} 40n {vct} 40.05n {vct + dvct})
rct vct0 ct 0.5
vtu vtune 0 0.45
ven en0 0 pwl(0 0 50p {vddd})
ren en0 en 500
vho ho0 0 pwl(0 {vddd} 10n {vddd} 10.05n 0)
rho ho0 hold 500
vth thold 0 0
xbias vdd vddd 0 en hold thold vref vbb vhold holdb vbn vbp enr bias
* offset on the gates' bias level
vgo vbias vbb pwl(0 0 40n 0 40.05n {dgate})
xl tankp tankn ct tank_inductor
xdut tankp tankn vbias vhold holdb vtune 0 core
xbuf vdd vddd 0 tankp tankn outp outn vbn buffer
xlp outp 0 cap_cmim w=4.47u l=4.47u
xln outn 0 cap_cmim w=4.47u l=4.47u
xdet vdd vddd 0 tankp tankn det rep vbn detector
* 1 mv across the tank at t = 0, with no inductor current
ikick tankn tankp pwl(0 0 1p 50.7u 10p 50.7u 11p 0)
.option method=gear reltol=1e-4
.include $ROOT/cells/bias.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/detector.spice
.control
set num_threads=1
save v(tankp) v(tankn)
* run 0: no step; run 1: vct; run 2: the gates' level
foreach run 0 1 2
  if $run eq 1
    alterparam dvct=0.03
    reset
  end
  if $run eq 2
    alterparam dvct=0
    alterparam dgate=0.01
    reset
  end
  * kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
  * the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
  foreach d xva xvb xvc xvd xve xvf xvg
    alter @d.xdut.{$d}.dsubw[temp]=27
  end
  * 2 ps steps: the settled figure moves by under 5 MHz/V against 1 ps steps, at half the cpu time
  tran 2p 100.1n 0 2p
  let vd = v(tankp) - v(tankn)
  * a failed meas keeps what it held: start each from an impossible time
  let t0a = -1
  let t0b = -1
  let t1a = -1
  let t1b = -1
  let t2a = -1
  let t2b = -1
  meas tran t0a when vd=0 rise=1 td=30.5n
  meas tran t0b when vd=0 rise=91 td=30.5n
  meas tran t1a when vd=0 rise=1 td=50.05n
  meas tran t1b when vd=0 rise=91 td=50.05n
  meas tran t2a when vd=0 rise=1 td=90.05n
  meas tran t2b when vd=0 rise=91 td=90.05n
  if t0a lt 0 or t0b gt 40n or t1a lt 0 or t1b gt 60.05n or t2a lt 0 or t2b gt 100.05n or t2b lt 0
    echo "sensitivity: 90 cycles do not fit a window in run $run"
    quit 1
  end
  * the runs share everything before the step, so f0 is the same in each and the moves
  * from it carry over between runs in a few digits
  let f0 = 90 / (t0b - t0a)
  let move1 = 90 / (t1b - t1a) - f0
  let move2 = 90 / (t2b - t2a) - f0
  if $run eq 0
    meas tran ap max v(tankp) from=30.5n to=40n
    meas tran am min v(tankp) from=30.5n to=40n
    let amp_v = (ap - am) / 2
    let freq_ghz = f0 * 1e-9
    let drift_fast_mhz = move1 * 1e-6
    let drift_settled_mhz = move2 * 1e-6
    echo "freq_ghz = $&freq_ghz"
    echo "amp_v = $&amp_v"
    echo "drift_fast_mhz = $&drift_fast_mhz"
    echo "drift_settled_mhz = $&drift_settled_mhz"
    set drift1 = "$&move1"
    set drift2 = "$&move2"
    set f0_run0 = "$&f0"
  else
    * the shared start is checked, not assumed
    let start_gap = abs(f0 - ($f0_run0)) / f0
    if start_gap gt 1e-5
      echo "sensitivity: run $run starts at another frequency than run 0"
      quit 1
    end
  end
  if $run eq 1
    let vct_fast_mhz_v = (move1 - ($drift1)) / 0.03 * 1e-6
    let vct_settled_mhz_v = (move2 - ($drift2)) / 0.03 * 1e-6
    echo "vct_fast_mhz_v = $&vct_fast_mhz_v"
    echo "vct_settled_mhz_v = $&vct_settled_mhz_v"
  end
  if $run eq 2
    let gate_fast_mhz_v = (move1 - ($drift1)) / 0.01 * 1e-6
    let gate_settled_mhz_v = (move2 - ($drift2)) / 0.01 * 1e-6
    echo "gate_fast_mhz_v = $&gate_fast_mhz_v"
    echo "gate_settled_mhz_v = $&gate_settled_mhz_v"
  end
end
.endc
.end
