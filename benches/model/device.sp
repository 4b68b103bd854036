pair device alone: drain current over gate and drain voltage, drain-current noise
.include @HEADER@
vd drive 0 dc 0
vsense drive drain dc 0
vg gate 0 dc 0 ac 0
@DEVICE@
* drain-current noise as a voltage, through a noiseless current-controlled source
hsense sense 0 vsense 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach x @DRAINS@
  alter vd dc = $x
  dc vg @GATES@
  wrdata table.dat i(vsense)
end
unset appendwrite

foreach x @NOISE_DRAINS@
  alter vd dc = $x
  foreach y @NOISE_GATES@
    alter vg dc = $y
    op
    * a one-point noise run leaves its spectrum plot current and makes no integrated plot
    noise v(sense) vg lin 1 @FREQUENCY@ @FREQUENCY@
    echo "noise $y $x $&onoise_spectrum"
    destroy all
  end
end

* low-frequency noise of the pair at the class-b bias
alter vd dc = @DRAIN@
alter vg dc = @BIAS@
op
noise v(sense) vg dec 10 @NSTART@ @NSTOP@
setplot previous
set wr_singlescale
set wr_vecnames
wrdata pair_noise.dat onoise_spectrum
.endc
.end
