varactor voltage from vtune and from the tank's common mode, core at rest
vtu vtune 0 dc 0.45 ac 1
vct ct 0 dc 0.38 ac 0
xl tankp tankn ct tank_inductor
xc tankp tankn vbias vhold holdb vtune 0 core
* pair off: gates at vss, hold switches off
vb vbias 0 0
vh vhold 0 0.64
vhb holdb 0 1.2
.control
set num_threads=1
ac dec 50 10k 10g
* varactor voltage, well less gate, per volt of vtune
let hv = mag(v(vtune) - v(xc.v1))
meas ac vtune_1meg find hv at=1e6
meas ac vtune_10meg find hv at=10e6
meas ac vtune_min min hv
echo "vtune_to_varactor_1mhz = $&vtune_1meg"
echo "vtune_to_varactor_10mhz = $&vtune_10meg"
echo "vtune_to_varactor_min = $&vtune_min"
* -3 db bandwidth from vtune to the varactor voltage, or the sweep's end if it never falls that far
if vtune_min gt 0.7071
  echo "vtune_bandwidth_mhz above 10000"
else
  meas ac vtune_bw when hv=0.7071 fall=1
  let vtune_bandwidth_mhz = vtune_bw * 1e-6
  echo "vtune_bandwidth_mhz = $&vtune_bandwidth_mhz"
end
alter vtu ac = 0
alter vct ac = 1
ac dec 50 10k 10g
* varactor voltage per volt of the tank's common mode
let hc = mag(v(xc.v1))
meas ac cm_1meg find hc at=1e6
meas ac cm_10meg find hc at=10e6
meas ac cm_1g find hc at=1e9
* first order: the node's corner from the rise at 1 mhz against the top of the step
let node_corner_mhz = cm_1g / cm_1meg
echo "cm_to_varactor_1mhz = $&cm_1meg"
echo "cm_to_varactor_10mhz = $&cm_10meg"
echo "cm_to_varactor_1ghz = $&cm_1g"
echo "node_corner_mhz = $&node_corner_mhz"
.endc
.end
