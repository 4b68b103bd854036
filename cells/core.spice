.subckt core TANKP TANKN VBIAS HOLDB VTUNE VDD VSS
* pair, 20 um: class-ab onset at vbias 0.72 v, 3.5 ma at 0.3 v peak
xm1 TANKP g1 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm2 TANKN g2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
* gate dc blocks, 200 ff, about 8 x cgs
xcg1 TANKN g1 cap_cmim w=11.5u l=11.5u
xcg2 TANKP g2 cap_cmim w=11.5u l=11.5u
* gate bias, 5.6 k: release rc 1.25 ns at tt
xrg1 g1 VBIAS VSS rhigh w=0.5u l=1.8u b=0
xrg2 g2 VBIAS VSS rhigh w=0.5u l=1.8u b=0
* start-up switches, gates to vdd in 0.2 ns
xs1 g1 HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs2 g2 HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* varactor coupling, 2.8 pf, twice the varactor maximum
xcv1 TANKP v1 cap_cmim w=43u l=43u
xcv2 TANKN v2 cap_cmim w=43u l=43u
* varactor gates to vss, 2 k
xrv1 v1 VSS VSS rhigh w=0.5u l=0.7u b=0
xrv2 v2 VSS VSS rhigh w=0.5u l=0.7u b=0
* svaricap pair, g1 and g2 on the two sides, well on vtune
xva v1 VTUNE v2 VSS sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xvb v1 VTUNE v2 VSS sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xvc v1 VTUNE v2 VSS sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xvd v1 VTUNE v2 VSS sg13_hv_svaricap l=0.8u w=9.74u Nx=10
* trimmed for 10 ghz at mid tune
xve v1 VTUNE v2 VSS sg13_hv_svaricap l=0.8u w=9.74u Nx=8
* wire, estimated, drop once drawn
cwp TANKP VSS 20f
cwn TANKN VSS 20f
cwg1 g1 VSS 3f
cwg2 g2 VSS 3f
.ends
