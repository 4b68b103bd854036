.subckt saddle_tank VDD VDDD VSS EN HOLD VTUNE OUTP OUTN TEST_CLK THOLD SEL CMP REF_LO REF_HI REF_COM
* thold, sel and cmp go to the sequencer once it is placed
xl TANKP TANKN VCT tank_inductor
xrail VDD VDDD VSS ENR VREF VBP VCT rail
xcore TANKP TANKN VBIAS VHOLD HOLDB VTUNE VSS core
xbias VDD VDDD VSS EN HOLD THOLD VREF VBIAS VHOLD HOLDB VBN VBP ENR bias
xbuf VDD VDDD VSS TANKP TANKN OUTP OUTN VBN buffer
xdet VDD VDDD VSS TANKP TANKN DET REP VBN detector
xcmp VDDD VSS TEST_CLK SEL DET REP REF_LO REF_HI REF_COM CMP comparator
* wire, estimated, drop once drawn
cwb VBIAS VSS 10f
cwv VHOLD VSS 10f
cwh HOLDB VSS 10f
cwn VBN VSS 20f
cwr VREF VSS 10f
cwp VBP VSS 10f
.ends
