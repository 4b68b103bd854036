.subckt detector VDD VSS INP INN DET REP VBN
* tank followers: 4 um2, w/l 9 near weak inversion
* keeps the reading near linear and the sink mismatch gain low
xmp VDD INP DET VSS sg13_lv_nmos w=6u l=0.67u ng=2
xmn VDD INN DET VSS sg13_lv_nmos w=6u l=0.67u ng=2
* hold, about 100 fF: settles within a 1.4 ns amplitude step
xch DET VSS cap_cmim w=8u l=8u
* one 30 uA sink shared by both followers: half the replica's density each
* sized by sink matching, the largest mismatch term
xsd DET VBN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
* replica follower, gate at VDD, equal sink
xmr VDD VDD REP VSS sg13_lv_nmos w=6u l=0.67u ng=2
xsr REP VBN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
.ends
