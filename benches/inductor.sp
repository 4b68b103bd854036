inductor l and q at 10 ghz
xl p n ct tank_inductor
vct ct 0 0
iac 0 p dc 0 ac 1
iacn n 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 10g 10g
let zd = v(p) - v(n)
let w = 2 * pi * 1e10
* winding capacitance, 12 ff differential, de-embedded
let zl = 1 / (1 / zd - j(w * 12f))
let l_nh = imag(zl) / w * 1e9
let q = imag(zl) / real(zl)
let lt_nh = imag(zd) / w * 1e9
let qt = imag(zd) / real(zd)
echo "l_nh = $&l_nh"
echo "q = $&q"
echo "terminal_l_nh = $&lt_nh"
echo "terminal_q = $&qt"
.endc
.end
