.subckt saddle_tank VDD VDDD VSS EN HOLD VTUNE OUTP OUTN TEST_CLK THOLD SEL CMP REF_LO REF_HI REF_COM
* thold, sel and cmp go to the sequencer once it is placed
xl TANKP TANKN VDD tank_inductor
xcore TANKP TANKN VBIAS HOLDB VTUNE VDD VSS core
xbias VDD VDDD VSS EN HOLD THOLD VBIAS HOLDB VBN bias
xbuf VDD VDDD VSS TANKP TANKN OUTP OUTN VBN buffer
xdet VDD VSS TANKP TANKN DET REP VBN detector
xcmp VDDD VSS TEST_CLK SEL DET REP REF_LO REF_HI REF_COM CMP comparator
* wire, estimated, drop once drawn
cwb VBIAS VSS 10f
cwh HOLDB VSS 10f
cwn VBN VSS 20f
.ends
