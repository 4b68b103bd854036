.subckt core TANKP TANKN VBIAS VHOLD HOLDB VTUNE VSS
* pair, 80 um of 2 um fingers: holds class b at the lowest tank resistance at ff_hot
xm1 TANKP g1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
xm2 TANKN g2 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
* gate dc blocks, 600 ff: coupling ratio about 0.8
xcg1 TANKN g1 cap_cmim w=20u l=20u
xcg2 TANKP g2 cap_cmim w=20u l=20u
* gate bias, about 6 k: under 2% of the tank loss
* the release step is only vhold - vbias, about 70 mv, so a 4 to 5 ns rc still settles in time
xrg1 g1 VBIAS VSS rhigh w=0.5u l=2u b=0
xrg2 g2 VBIAS VSS rhigh w=0.5u l=2u b=0
* hold switches, 250 ohm at ss_cold: gates at vhold within 1 ns of enable; well on vhold
xs1 g1 HOLDB VHOLD VHOLD sg13_lv_pmos w=32u l=0.13u ng=16
xs2 g2 HOLDB VHOLD VHOLD sg13_lv_pmos w=32u l=0.13u ng=16
* varactor coupling, 3.5 pf: over four times the varactor maximum for tune range
xcv1 TANKP v1 cap_cmim w=48u l=48u
xcv2 TANKN v2 cap_cmim w=48u l=48u
* varactor gates to vss, about 0.9 m each
* past the 45 k corner of the 3.8 pf node its noise falls, and it does not load the tank
xrv1 v1 VSS VSS rhigh w=0.5u l=25u b=11
xrv2 v2 VSS VSS rhigh w=0.5u l=25u b=11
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
