.subckt cmp_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends cmp_inv

.subckt cmp_nor2 a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpb y b m vdd sg13_lv_pmos w=2u l=0.13u
.ends cmp_nor2

.subckt cmp_nand2 a b y vdd vss
xmna y a m vss sg13_lv_nmos w=1u l=0.13u
xmnb m b vss vss sg13_lv_nmos w=1u l=0.13u
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cmp_nand2

.subckt cmp_tg a b en enb vdd vss wn=1u wp=2u
xmn a en b vss sg13_lv_nmos w={wn} l=0.13u
xmp a enb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends cmp_tg

.subckt comparator VDDD VSS CLK SEL DET REP REF_LO REF_HI REF_COM CMP
* clock buffer
xck1 CLK ckb VDDD VSS cmp_inv
xck2 ckb cki VDDD VSS cmp_inv wn=2u wp=4u

* strongarm: tail on from the rising edge while the outputs stay precharged,
* so the kickback settles through the bottom switches before the outputs
* are released; reset while DET is still connected returns the kickback charge
xd1 cki d1 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u  ; about 0.2 ns a stage
xd2 d1 d2 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u
xd3 d2 d3 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u
xd4 d3 d4 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u
xd5 d4 d5 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u
xst1 cki d5 tab VDDD VSS cmp_nand2
xst2 tab ta VDDD VSS cmp_inv wn=2u wp=4u
xsp1 d2 d5 pcb VDDD VSS cmp_nand2
xsp2 pcb pc VDDD VSS cmp_inv wn=1u wp=2u

* front end switches after the strongarm reset
xd6 d5 d6 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u
xd7 d6 d7 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u
xd8 d7 d8 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=0.6u
xd9 d8 ckdb VDDD VSS cmp_inv
xd10 ckdb ckd VDDD VSS cmp_inv

* non-overlap: phase a (reset, REP, REF_COM) while ckd high, phase b (DET, REFx) while low
xna ckdb bd na VDDD VSS cmp_nor2
xa1 na a1b VDDD VSS cmp_inv
xa2 a1b a1 VDDD VSS cmp_inv
xa3 a1 a2b VDDD VSS cmp_inv
xa4 a2b a2 VDDD VSS cmp_inv
xnb ckd a2 nb VDDD VSS cmp_nor2
xb1 nb bb VDDD VSS cmp_inv
xb2 bb b VDDD VSS cmp_inv
xb3 b bdb VDDD VSS cmp_inv
xb4 bdb bd VDDD VSS cmp_inv

* SEL latch, transparent while CLK low
xmls1 sx SEL VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xmls2 s1 cki sx VDDD sg13_lv_pmos w=0.5u l=0.13u
xmls3 s1 ckb sy VSS sg13_lv_nmos w=0.3u l=0.13u
xmls4 sy SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xls s1 sl_n VDDD VSS cmp_inv
xmlf1 fx sl_n VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xmlf2 s1 ckb fx VDDD sg13_lv_pmos w=0.3u l=0.13u
xmlf3 s1 cki fy VSS sg13_lv_nmos w=0.3u l=0.13u
xmlf4 fy sl_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsl s1 sl VDDD VSS cmp_inv
xslb sl slb VDDD VSS cmp_inv

* reference select in phase b
xglo b slb lob VDDD VSS cmp_nand2
xilo lob lo VDDD VSS cmp_inv
xghi b sl hib VDDD VSS cmp_nand2
xihi hib hi VDDD VSS cmp_inv

* mid level, a pulse at the start of phase a, so VCM is still at release
* and no current flows with CLK stopped
xe1 a1 e1 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=1u
xe2 e1 e2 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=1u
xe3 e2 e3 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=1u
xe4 e3 e4 VDDD VSS cmp_inv wn=0.3u wp=0.6u l=1u
xe5 e4 a1dn VDDD VSS cmp_inv
xgm a1 a1dn vmb VDDD VSS cmp_nand2
xim vmb vmen VDDD VSS cmp_inv
xmvp vt vmb VDDD VDDD sg13_lv_pmos w=4u l=0.13u
xrvt vt VCM VSS rhigh w=0.5u l=1u  ; about 3.3k each, VCM near VDDD/2
xrvb VCM vb VSS rhigh w=0.5u l=1u
xmvn vb vmen VSS VSS sg13_lv_nmos w=2u l=0.13u
xcvm VCM VSS cap_cmim w=10u l=10u  ; holds VCM between pulses

* sampling caps, about 150 fF: kickback, kT/C
xcp INP BP cap_cmim w=10u l=10u
xcn INN BN cap_cmim w=10u l=10u

* top plates: released first
xtrp INP VCM a1 a1b VDDD VSS cmp_tg wn=0.5u wp=0.5u
xtrn INN VCM a1 a1b VDDD VSS cmp_tg wn=0.5u wp=0.5u
xtsh INP INN a1 a1b VDDD VSS cmp_tg wn=2u wp=2u  ; equalizes the tops

* bottom plates, alike on both sides for equal kickback
xsrep BP REP a2 a2b VDDD VSS cmp_tg
xsdet BP DET b bb VDDD VSS cmp_tg
xsdum BP BP VSS VDDD VDDD VSS cmp_tg  ; dummy, matches BN's three
xscom BN REF_COM a2 a2b VDDD VSS cmp_tg
xslo BN REF_LO lo lob VDDD VSS cmp_tg
xshi BN REF_HI hi hib VDDD VSS cmp_tg

* strongarm
xmt tail ta VSS VSS sg13_lv_nmos w=2u l=0.13u  ; soft tail
xm1 dp INP tail VSS sg13_lv_nmos w=4u l=0.4u ng=2  ; 1.6 um2, pair offset 4.4 mV sigma
xm2 dn INN tail VSS sg13_lv_nmos w=4u l=0.4u ng=2
xm3 on op dp VSS sg13_lv_nmos w=1u l=0.13u
xm4 op on dn VSS sg13_lv_nmos w=1u l=0.13u
xm5 on op VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xm6 op on VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xmr1 on pc VDDD VDDD sg13_lv_pmos w=1u l=0.13u  ; holds on, op high in pre-bias
xmr2 op pc VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xmr3 dp pc VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xmr4 dn pc VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u

* sr latch, holds through precharge
xon on sn VDDD VSS cmp_inv
xop op sp VDDD VSS cmp_inv
xq sp qb q VDDD VSS cmp_nor2
xqb sn q qb VDDD VSS cmp_nor2
xqd q qdum VDDD VSS cmp_inv
xout qb CMP VDDD VSS cmp_inv wn=1u wp=2u  ; drives the sequencer
.ends comparator
