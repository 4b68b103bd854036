* bias and rail blocks as the model reads them, and a core with two rhigh geometries
.subckt bias VDD VDDD VSS EN HOLD THOLD VREF VBIAS VHOLD HOLDB VBN VBP
r1 VDD VBIAS 10k
.ends
.subckt rail VDD VDDD VSS EN VREF VBP VCT
r1 VDD VCT 100
.ends
.subckt core TANKP TANKN VBIAS VHOLD HOLDB VTUNE VSS
xm2 TANKN g2 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
xm1 TANKP g1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
xcg1 TANKN g1 cap_cmim w=20u l=20u
xcg2 TANKP g2 cap_cmim w=20u l=20u
xrg1 g1 VBIAS VSS rhigh w=1u l=2u b=0
xrg2 g2 VBIAS VSS rhigh w=1u l=2u b=0
xrv1 v1 VSS VSS rhigh w=0.5u l=25u
+ b=11
xrv2 v2 VSS VSS rhigh w=0.5u l=25u b=11
.ends
