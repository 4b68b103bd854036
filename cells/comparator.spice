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

.subckt cmp_nand3 a b c y vdd vss
xmna y a m vss sg13_lv_nmos w=1.5u l=0.13u
xmnb m b n vss sg13_lv_nmos w=1.5u l=0.13u
xmnc n c vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cmp_nand3

.subckt cmp_tg a b en enb vdd vss wn=1u wp=2u
xmn a en b vss sg13_lv_nmos w={wn} l=0.13u
xmp a enb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends cmp_tg

* transmission gate whose pmos sits in its own nwell tied to the input a:
* without body effect it conducts at mid range on VDDD 1.08 V at -20 C
* (about 4 times the conductance of a plain gate at 0.55 V); with b above a
* the well junction is forward biased by b - a, which is small except in
* far-off decisions
.subckt cmp_tgb a b en enb vss wn=1u wp=2u
xmn a en b vss sg13_lv_nmos w={wn} l=0.13u
xmp a enb b a sg13_lv_pmos w={wp} l=0.13u
.ends cmp_tgb

.subckt comparator VDDD VSS CLK SEL DET REP REF_LO REF_HI REF_COM CMP
* clock buffer
xck1 CLK ckb VDDD VSS cmp_inv
xck2 ckb cki VDDD VSS cmp_inv wn=2u wp=4u

* clock-stop detector: charged while CLK is high, falls past the inverter
* only when CLK stays low well beyond its 5 ns low phase; stop then holds
* the front end in reset, turns the preamplifier off and clears the latch
xmrun run ckb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xrrun run VSS VSS rhigh w=0.5u l=68u b=0  ; about 190k
xcrun run VSS cap_cmim w=8u l=8u  ; about 100 ff
xstop run stop VDDD VSS cmp_inv wn=0.3u wp=0.3u l=0.5u
xgo stop go VDDD VSS cmp_inv

* late clock, about 1 ns after the rising edge: phase a runs from then,
* after the decision, to the falling edge; phase b through the low phase
xlt1 cki ltx VDDD VSS cmp_inv
xrlt ltx ltr VSS rhigh w=0.5u l=6.5u b=0  ; about 18k
xclt ltr VSS cap_cmim w=5.5u l=5.5u  ; about 45 ff
xlt2 ltr late VDDD VSS cmp_inv

* non-overlap; a2 (bottoms on REP, REF_COM) holds a1 (tops to VSS) inside it.
* a longer loop through delayed copies of b stalled newton with CLK stopped
xrq cki late rqb VDDD VSS cmp_nand2
xreq rqb go req VDDD VSS cmp_nand2
xreqi req reqb VDDD VSS cmp_inv
xna reqb b na VDDD VSS cmp_nor2
xa1 na a2b VDDD VSS cmp_inv wn=1u wp=2u l=0.3u  ; slow, so the tops open first
xa2 a2b a2 VDDD VSS cmp_inv wn=2u wp=4u
xta req a2 a1b VDDD VSS cmp_nand2
xta1 a1b a1 VDDD VSS cmp_inv wn=1u wp=2u
xnb req a2 nb VDDD VSS cmp_nor2
xb1 nb bb VDDD VSS cmp_inv wn=1u wp=2u
xb2 bb b VDDD VSS cmp_inv wn=1u wp=2u

* SEL latch, transparent while CLK low; dynamic: s1 holds on its gate
* load through the high phase only, since a keeper loop stalled newton
xsi SEL seln VDDD VSS cmp_inv
xtls seln s1 ckb cki VDDD VSS cmp_tg wn=0.5u wp=0.5u
xsl s1 sl VDDD VSS cmp_inv
xslb sl slb VDDD VSS cmp_inv

* reference select in phase b
xglo bb sl lo VDDD VSS cmp_nor2
xilo lo lob VDDD VSS cmp_inv wn=1u wp=2u
xghi bb slb hi VDDD VSS cmp_nor2
xihi hi hib VDDD VSS cmp_inv wn=1u wp=2u

* sampling caps, about 150 fF
xcp INP BP cap_cmim w=10u l=10u
xcn INN BN cap_cmim w=10u l=10u

* tops reset to VSS, so no mid level and no static current; nmos
* switches at 0 V inject alike on both sides
xtrp INP a1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xtrn INN a1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xtsh INP a1 INN VSS sg13_lv_nmos w=1u l=0.13u

* bottom plates: REP and REF_COM carry the sampling charge, DET and REFx
* only the series charge; alike on both sides
xsrep REP BP a2 a2b VSS cmp_tgb wn=4u wp=16u
xsdet DET BP b bb VSS cmp_tgb wn=2u wp=6u
xsdum REP BP VSS VDDD VSS cmp_tgb wn=2u wp=6u  ; dummy, off, matches BN's three
xscom REF_COM BN a2 a2b VSS cmp_tgb wn=4u wp=16u
xslo REF_LO BN lo lob VSS cmp_tgb wn=2u wp=6u
xshi REF_HI BN hi hib VSS cmp_tgb wn=2u wp=6u

* preamplifier, on while the clock runs: keeps the strongarm's kickback off
* the floating tops and divides its offset
xmbu pbias go VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u  ; off when stopped
xmbd pbias pbias VDDD VDDD sg13_lv_pmos w=2u l=1u
xrbias pbias rb VSS rhigh w=0.5u l=21u b=0  ; about 60k, 10 ua
xmbs rb go VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpt ptail pbias VDDD VDDD sg13_lv_pmos w=8u l=1u  ; 40 ua
xmpa pa INP ptail VDDD sg13_lv_pmos w=12u l=0.5u ng=2  ; 6 um2
xmpb pb INN ptail VDDD sg13_lv_pmos w=12u l=0.5u ng=2
xmps ptail stop VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; pair off when stopped
xrla pa VSS VSS rhigh w=2u l=28u b=0  ; about 20k, outputs 0.25 to 0.4 V; wide for matching
xrlb pb VSS VSS rhigh w=2u l=28u b=0

* strongarm, pmos pair at the low preamplifier outputs; reset low while CLK low
xcs1 cki cs1 VDDD VSS cmp_inv wn=1u wp=2u
xcs2 cs1 cksb VDDD VSS cmp_inv wn=2u wp=4u
xcs3 cksb cks VDDD VSS cmp_inv wn=2u wp=4u
xmt tail cks VDDD VDDD sg13_lv_pmos w=4u l=0.13u
xm1 sa pa tail VDDD sg13_lv_pmos w=4u l=0.3u  ; 1.2 um2, offset divided by the preamplifier gain
xm2 sb pb tail VDDD sg13_lv_pmos w=4u l=0.3u
xm3 up down sa VDDD sg13_lv_pmos w=1u l=0.13u
xm4 down up sb VDDD sg13_lv_pmos w=1u l=0.13u
xm5 up down VSS VSS sg13_lv_nmos w=1u l=0.13u
xm6 down up VSS VSS sg13_lv_nmos w=1u l=0.13u
xmr1 up cks VSS VSS sg13_lv_nmos w=1u l=0.13u
xmr2 down cks VSS VSS sg13_lv_nmos w=1u l=0.13u
xmr3 sa cks VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr4 sb cks VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr5 tail cks VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; tail defined in reset

* sr latch, holds through reset, cleared while stopped
xiup up upb VDDD VSS cmp_inv
xidn down dnb VDDD VSS cmp_inv
xq upb qb q VDDD VSS cmp_nand2
xqb dnb q go qb VDDD VSS cmp_nand3
xqd q qdum VDDD VSS cmp_inv
xout qb CMP VDDD VSS cmp_inv wn=1u wp=2u  ; drives the sequencer
.ends comparator
