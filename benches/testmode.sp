saddle_tank test mode: whole circuit and sequencer, one part inside and one outside the bench window
.include $ROOT/cells/saddle_tank.spice
.param vtune=0.45
.param gdet=0.6076
.param refcom=0.4
* 1 tohm from every node to ground, a few pa against the microamps of any bias: the
* two-part operating point at ss_cold fails gmin and source stepping on the svaricap
* well diode without it
.option method=gear reltol=1e-4 rshunt=1e12

.subckt part vdd vddd test_clk test_en cmp thold_drive sel_drive pass_lo_drive pass_hi_drive done_drive params: low=0.2 high=0.4
* en high and settled from the operating point, as when a test starts: an en edge 30 ns before
* thold left vct near 0.7 v as the hold began, and the ss_cold amplitude a third low at the decisions
* the hold pin stays low, test mode holds through thold
ven en0 0 {vddd}
ren en0 en 500
rho hold 0 500
vtu vtune 0 {vtune}

* test enable at 5 ns, test clock at 100 MHz with rising edges at 10 ns steps
vte enable 0 pwl(0 0 5n 0 5.05n {vddd})
rte enable test_en 500
vck clock 0 pulse(0 {vddd} 10n 50p 50p 4.95n 10n)
rck clock test_clk 50

* bench levels: REF_COM plus the detector gain times the window's amplitudes
vcom com0 0 {refcom}
vlo lo0 0 {refcom + gdet*low}
vhi hi0 0 {refcom + gdet*high}
rcom com0 ref_com 100
rlo lo0 ref_lo 100
rhi hi0 ref_hi 100

* sequencer outputs through 2 kohm, an x2 standard cell's drive (1.4 ns/pF in the kit's typical liberty)
rth thold_drive thold 2k
rse sel_drive sel 2k
rpl pass_lo_drive pass_lo 2k
rph pass_hi_drive pass_hi 2k
rdo done_drive done 2k

* sequencer inputs, output pins and wire
cck test_clk 0 10f
cte test_en 0 5f
ccm cmp 0 10f
cpl pass_lo 0 10f
cph pass_hi 0 10f
cdo done 0 10f

xdut vdd vddd 0 en hold vtune outp outn test_clk thold sel cmp ref_lo ref_hi ref_com saddle_tank

* divider load, 30 ff each
xlp outp 0 cap_cmim w=4.47u l=4.47u
xln outn 0 cap_cmim w=4.47u l=4.47u

* 0.5 fc into the tank as thold rises (clock edge 3 at 30 ns, 0.2 ns to the pin): a noiseless
* simulator needs the disturbance that noise gives a real part when the hold starts
ikick xdut.tankn xdut.tankp pwl(0 0 30.3n 0 30.301n 50.7u 30.31n 50.7u 30.311n 0)
.ends

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vgdet gdet 0 {gdet}

* amplitude window 0.2 to 0.4 V holds the class-b part, 0.4 to 0.5 V lies above it
xin vdd vddd clock_in enable_in cmp_in thold_in sel_in pass_lo_in pass_hi_in done_in part low=0.2 high=0.4
xout vdd vddd clock_out enable_out cmp_out thold_out sel_out pass_lo_out pass_hi_out done_out part low=0.4 high=0.5

* sequencers in icarus, one for each part, most significant bit first
ain [clock_in enable_in cmp_in clock_out enable_out cmp_out] [d_clock_in d_enable_in d_cmp_in d_clock_out d_enable_out d_cmp_out] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
aseq [d_clock_in d_enable_in d_cmp_in d_clock_out d_enable_out d_cmp_out] [d_thold_in d_sel_in d_pass_lo_in d_pass_hi_in d_done_in d_thold_out d_sel_out d_pass_lo_out d_pass_hi_out d_done_out] sequencers
* delay is the flops' clock to output at light load
.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/testmode.vvp"] delay=0.2n
aout [d_thold_in d_sel_in d_pass_lo_in d_pass_hi_in d_done_in d_thold_out d_sel_out d_pass_lo_out d_pass_hi_out d_done_out] [thold_in sel_in pass_lo_in pass_hi_in done_in thold_out sel_out pass_lo_out pass_hi_out done_out] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
* xspice parts cut trtol to 1 for the whole circuit, which multiplies the steps; keep the usual 7
set xtrtol=7
save v(vddd) v(gdet)
save v(xin.xdut.tankp) v(xin.xdut.tankn) v(xin.xdut.det) v(xin.xdut.rep) v(xin.lo0) v(xin.hi0) v(xin.com0)
save v(xout.xdut.tankp) v(xout.xdut.tankn) v(xout.xdut.det) v(xout.xdut.rep) v(xout.lo0) v(xout.hi0) v(xout.com0)
save v(pass_lo_in) v(pass_hi_in) v(done_in) v(pass_lo_out) v(pass_hi_out) v(done_out)

* kit svaricap substrate diode: vj 0.1 v goes negative above about 55 c and stops
* the transient; it hangs on the vtune source, so holding it at 27 c changes nothing else
foreach p xin xout
  foreach d xva xvb xvc xvd xve xvf xvg
    alter @d.{$p}.xdut.xcore.{$d}.dsubw[temp]=27
  end
end

tran 1p 123n 0 2p

let vsup = v(vddd)[length(v(vddd)) - 1]
let gain = v(gdet)[0]
* decisions at clock edges 7 and 8 against REF_LO, 9 and 10 against REF_HI, each sampled in the low phase before
let edges = 70n + 10n * vector(4)
let verdict_errors = 0
foreach p in out
  * each measure starts from a value that no run gives, so one that failed shows
  let lo = -99
  let hi = -99
  let com = -99
  let bit_lo = -99
  let bit_hi = -99
  let bit_done = -99
  let amplitude = vector(4)
  let reading = vector(4)
  let tank = v(x{$p}.xdut.tankp) - v(x{$p}.xdut.tankn)
  let det_rep = v(x{$p}.xdut.det) - v(x{$p}.xdut.rep)

  * single-ended amplitude in each sampling phase, from the differential swing
  let k = 0
  while k lt 4
    let start = edges[k] - 5n
    let stop = edges[k]
    let sample = stop - 0.1n
    let top = -99
    let bottom = 99
    let held = -99
    meas tran top max tank from=$&start to=$&stop
    meas tran bottom min tank from=$&start to=$&stop
    meas tran held find det_rep at=$&sample
    if top lt -1 or bottom gt 1 or held lt -1
      echo "part $p: a tank or detector measure failed"
      quit 1
    end
    let amplitude[k] = (top - bottom) / 4
    let reading[k] = held / gain
    let k = k + 1
  end

  meas tran lo find v(x{$p}.lo0) at=100n
  meas tran hi find v(x{$p}.hi0) at=100n
  meas tran com find v(x{$p}.com0) at=100n
  meas tran bit_lo find v(pass_lo_{$p}) at=122.5n
  meas tran bit_hi find v(pass_hi_{$p}) at=122.5n
  meas tran bit_done find v(done_{$p}) at=122.5n
  if lo lt -1 or hi lt -1 or com lt -1 or bit_lo lt -1 or bit_hi lt -1 or bit_done lt -1
    echo "part $p: a level or bit measure failed"
    quit 1
  end

  let window_lo = (lo - com) / gain
  let window_hi = (hi - com) / gain
  let lo_min = vecmin(amplitude[0,1])
  let lo_max = vecmax(amplitude[0,1])
  let hi_min = vecmin(amplitude[2,3])
  let hi_max = vecmax(amplitude[2,3])
  let amplitude_min = vecmin(amplitude)
  let amplitude_max = vecmax(amplitude)
  let reading_min = vecmin(reading)
  let reading_max = vecmax(reading)
  echo "amplitude_min_{$p}_v = $&amplitude_min"
  echo "amplitude_max_{$p}_v = $&amplitude_max"
  echo "reading_min_{$p}_v = $&reading_min"
  echo "reading_max_{$p}_v = $&reading_max"
  echo "part $p: amplitude $&lo_min to $&lo_max V against REF_LO at $&window_lo V, $&hi_min to $&hi_max V against REF_HI at $&window_hi V"

  * the detector reads within 15% of the amplitude, so a level inside that band has no expected bit
  if window_lo gt 0.85 * lo_min and window_lo lt 1.15 * lo_max
    echo "part $p: REF_LO lies within 15% of the amplitude, no expected verdict"
    quit 1
  end
  if window_hi gt 0.85 * hi_min and window_hi lt 1.15 * hi_max
    echo "part $p: REF_HI lies within 15% of the amplitude, no expected verdict"
    quit 1
  end
  let want_lo = window_lo lt lo_min
  let want_hi = window_hi gt hi_max

  * a bit counts only at a clean logic level and with done high
  let done_high = bit_done gt 0.9 * vsup
  let lo_clean = (bit_lo gt 0.9 * vsup or bit_lo lt 0.1 * vsup) and done_high
  let hi_clean = (bit_hi gt 0.9 * vsup or bit_hi lt 0.1 * vsup) and done_high
  let got_lo = bit_lo gt vsup / 2
  let got_hi = bit_hi gt vsup / 2
  let errors = (1 - done_high) + (1 - lo_clean) + lo_clean * (got_lo ne want_lo) + (1 - hi_clean) + hi_clean * (got_hi ne want_hi)
  echo "part $p: expected pass_lo $&want_lo pass_hi $&want_hi, read $&bit_lo $&bit_hi V, done $&bit_done V, $&errors errors"
  let verdict_errors = verdict_errors + errors
end
echo "verdict_errors = $&verdict_errors"
.endc
.end
