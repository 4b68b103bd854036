comparator bench: decisions against the expected bit at the end of each cycle
.option method=gear reltol=1e-4

vdd VDDD 0 {vddd}
vclk ck0 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk ck0 CLK 50

* detector outputs: follower-like source resistance, DET with a 2 pF hold cap
rrep rep0 REP 3k
rdet det0 DET 2k
chold DET 0 2p

* decisions, one a cycle; rising edges at 5n + 10n*k
* inputs for decision k change 2.5 ns after edge k-1, SEL 0.3 ns after it
* CMP is read 0.15 ns before edge k+1
* d = (DET - REP) - (REFx - REF_COM)
*  0 t=5n d=+200 mV sel=0 warm-up, not checked (no sample before the first edge)
*  1 t=15n d=-400 mV sel=1 exp=0 far
*  2 t=25n d=+10 mV sel=0 exp=1 +10m
*  3 t=35n d=-10 mV sel=0 exp=0 -10m
*  4 t=45n d=+50 mV sel=1 exp=1 +50m
*  5 t=55n d=-50 mV sel=1 exp=0 -50m
*  6 t=65n d=+10 mV sel=0 exp=1 +10m
*  7 t=75n d=-10 mV sel=1 exp=0 -10m
*  8 t=85n d=+500 mV sel=0 exp=1 far
*  9 t=95n d=-400 mV sel=1 exp=0 far
* 10 t=105n d=+250 mV sel=0 exp=1 far, DET settling
* 11 t=115n d=-350 mV sel=1 exp=0 far, DET settling
* 12 t=125n d=+550 mV sel=0 exp=1 far, DET settling
* 13 t=135n d=+10 mV sel=0 exp=1 +10m
* 14 t=145n d=-10 mV sel=1 exp=0 -10m
* 15 t=155n d=+50 mV sel=0 exp=1 +50m
* 16 t=165n d=-50 mV sel=1 exp=0 -50m
* 17 t=175n d=+10 mV sel=1 exp=1 +10m
* 18 t=185n d=-10 mV sel=0 exp=0 -10m
* 19 t=195n d=-50 mV sel=0 exp=0 -50m
* 20 t=205n d=+50 mV sel=1 exp=1 +50m
* 21 t=215n d=+550 mV sel=1 exp=1 far
vrep0 rep0 0 pwl(0 0.25 97.5n 0.25 97.7n 0.65)
vdet0 det0 0 pwl(0 0.45 97.5n 0.45 97.7n 0.9)
vcom com0 0 pwl(0 0.3 57.5n 0.3 57.7n 0.6 87.5n 0.6 87.7n 0.3 117.5n 0.3 117.7n 0.6
+ 127.5n 0.6 127.7n 0.3 147.5n 0.3 147.7n 0.6 187.5n 0.6 187.7n 0.3 207.5n 0.3 207.7n 0.6)
vlo lo0 0 pwl(0 0.3 17.5n 0.3 17.7n 0.49 27.5n 0.49 27.7n 0.51 37.5n 0.51 37.7n 0.9
+ 47.5n 0.9 47.7n 0.3 57.5n 0.3 57.7n 0.79 67.5n 0.79 67.7n 0.3 127.5n 0.3 127.7n 0.54
+ 137.5n 0.54 137.7n 0.3 147.5n 0.3 147.7n 0.8 157.5n 0.8 157.7n 0.3 167.5n 0.3 167.7n 0.9
+ 177.5n 0.9 177.7n 0.86 187.5n 0.86 187.7n 0.6 197.5n 0.6 197.7n 0.9)
vhi hi0 0 pwl(0 0.9 27.5n 0.9 27.7n 0.3 37.5n 0.3 37.7n 0.45 47.5n 0.45 47.7n 0.55
+ 57.5n 0.55 57.7n 0.9 67.5n 0.9 67.7n 0.81 77.5n 0.81 77.7n 0.9 137.5n 0.9 137.7n 0.56
+ 147.5n 0.56 147.7n 0.9 167.5n 0.9 167.7n 0.84 177.5n 0.84 177.7n 0.3
+ 197.5n 0.3 197.7n 0.5 207.5n 0.5 207.7n 0.3)
vsel sel0 0 pwl(0 0 5.3n 0 5.5n {vddd} 15.3n {vddd} 15.5n 0 35.3n 0 35.5n {vddd}
+ 55.3n {vddd} 55.5n 0 65.3n 0 65.5n {vddd} 75.3n {vddd} 75.5n 0 85.3n 0 85.5n {vddd}
+ 95.3n {vddd} 95.5n 0 105.3n 0 105.5n {vddd} 115.3n {vddd} 115.5n 0 135.3n 0 135.5n {vddd}
+ 145.3n {vddd} 145.5n 0 155.3n 0 155.5n {vddd} 175.3n {vddd} 175.5n 0
+ 195.3n 0 195.5n {vddd})
* bench levels and SEL through 100 ohm
rcom com0 REF_COM 100
rlo lo0 REF_LO 100
rhi hi0 REF_HI 100
rsel sel0 SEL 100

* sequencer input and wire
ccmp CMP 0 10f

xdut VDDD 0 CLK SEL DET REP REF_LO REF_HI REF_COM CMP comparator
.control
set num_threads=1
save v(CMP) v(VDDD)
tran 10p 226n
meas tran vsup find v(VDDD) at=1n
compose tchk values 24.85e-9 34.85e-9 44.85e-9 54.85e-9 64.85e-9 74.85e-9 84.85e-9 94.85e-9 104.85e-9 114.85e-9 124.85e-9 134.85e-9 144.85e-9 154.85e-9 164.85e-9 174.85e-9 184.85e-9 194.85e-9 204.85e-9 214.85e-9 224.85e-9
compose expb values 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 0 1 1
let nerr = 0
let nbad = 0
let nchk = 0
let i = 0
while i lt length(tchk)
  let tk = tchk[i]
  let c = -99
  meas tran c find v(CMP) at=$&tk
  if c lt -1
    let nbad = nbad + 1
  end
  let bit = c gt vsup/2
  if bit ne expb[i]
    let nerr = nerr + 1
  end
  let nchk = nchk + 1
  let i = i + 1
end
if nchk ne length(tchk)
  let nbad = nbad + 1
end
if nbad gt 0
  echo measure failed $&nbad times
  quit 1
end
echo cmp_errors = $&nerr
.endc
.end
