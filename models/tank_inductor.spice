* lumped differential tank inductor, 0.5 nH and q 12 at 10 ghz
.subckt tank_inductor TANKP TANKN CT
l1 TANKP a 0.25n
r1 a CT 1.309
l2 TANKN b 0.25n
r2 b CT 1.309
* winding capacitance, 12 ff differential
c1 TANKP 0 24f
c2 TANKN 0 24f
.ends
