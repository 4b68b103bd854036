lone rhigh as the core draws it: resistance, and thermal noise against 4kTR
.include @HEADER@
ir 0 rn dc 0 ac 0
xr rn 0 0 rhigh @GEOMETRY@
.control
set num_threads=1
alter ir dc = @PROBE@
op
echo "rhigh_volts $&v(rn)"
* no dc in the noise run, so no flicker
alter ir dc = 0
op
noise v(rn) ir lin 1 @CHECK@ @CHECK@
echo "rhigh_noise $&onoise_spectrum"
.endc
.end
