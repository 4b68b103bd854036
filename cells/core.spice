.subckt core TANKP TANKN VBIAS VHOLD HOLDB VTUNE VSS
* pair, 80 um of 2 um fingers: holds class b at the lowest tank resistance at ff_hot
xm1 TANKP g1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
xm2 TANKN g2 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
* gate dc blocks, 600 ff: coupling ratio about 0.8
xcg1 TANKN g1 cap_cmim w=20u l=20u
xcg2 TANKP g2 cap_cmim w=20u l=20u
* gate bias, about 3 k: 7 nv/rthz a side, about 2% of the tank loss
xrg1 g1 VBIAS VSS rhigh w=1u l=2u b=0
xrg2 g2 VBIAS VSS rhigh w=1u l=2u b=0
* hold switches, 250 ohm at ss_cold: gates at vhold within 1 ns of enable; well on vhold
xs1 g1 HOLDB VHOLD VHOLD sg13_lv_pmos w=32u l=0.13u ng=16
xs2 g2 HOLDB VHOLD VHOLD sg13_lv_pmos w=32u l=0.13u ng=16
* varactor coupling, 3.5 pf: over four times the varactor maximum for tune range
xcv1 TANKP v1 cap_cmim w=48u l=48u
xcv2 TANKN v2 cap_cmim w=48u l=48u
* varactor gates to vss, 2 k each: the node's corner, 13 mhz even at ss_cold,
* holds the varactor voltage against the tank's common mode at 1 mhz
xrv1 v1 VSS VSS rhigh w=1.5u l=2u b=0
xrv2 v2 VSS VSS rhigh w=1.5u l=2u b=0
* svaricap groups at l = 0.3 um, q near 50; well on vtune
xva v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvb v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvc v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvd v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xve v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
xvf v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
* trimmed on the extracted core for the tune range at every corner
xvg v1 VTUNE v2 VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=6
.ends
