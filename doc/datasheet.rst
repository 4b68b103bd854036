saddle_tank datasheet
=====================

saddle_tank is a 10 GHz class-B cross-coupled LC VCO hard macro on IHP SG13G2,
the local oscillator of an X-band transceiver. A tail-less NMOS cross-coupled
pair drives a 0.5 nH differential inductor whose centre tap sits on a regulated
rail (VCT, about 0.41 V), so the class-B amplitude is set by VCT and a replica
bias and VDD reaches the tank only through the rail. The pair starts with its
gates held at a replica hold level and is then released to a replica bias near
threshold. Tuning is by accumulation-MOS varactors AC-coupled to the tank and
biased from the ground-referred VTUNE pin. A source-follower buffer drives the
divider. A peak detector, a switched-capacitor StrongARM comparator and a test
sequencer let production test check the amplitude against two bench levels.

Block diagram
-------------

::

   VDD --> rail (PMOS mirror, error amplifier, 100 pF) --> VCT --> inductor centre tap
                                                                   TANKP   TANKN
   VTUNE ----------------------------------------------> core (pair, varactors, hold switches)
   EN, HOLD --> bias (reference, replicas, hold logic) --> VBIAS, VHOLD, HOLDB
                                                           TANKP, TANKN --> buffer --> OUTP, OUTN
                                                           TANKP, TANKN --> detector --> DET, REP
   TEST_EN, TEST_CLK --> sequencer --> THOLD (to bias), SEL --> comparator <-- DET, REP, REF_LO, REF_HI, REF_COM
                         sequencer <-- CMP <-- comparator
                         sequencer --> PASS_LO, PASS_HI, DONE

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - range
     - function
   * - VDD
     - supply
     - 0.85 to 0.95 V
     - analog supply: rail input, buffer and detector drains
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - reference, rail amplifier, replicas, comparator, sequencer, buffer and
       detector gate bias
   * - VSS
     - ground
     -
     -
   * - EN
     - input, VDDD level
     -
     - high enables the pair's bias, the buffer and the detector; low is
       standby with the reference and the rail running
   * - HOLD
     - input, VDDD level
     -
     - high holds the pair's gates at VHOLD for start-up; the falling edge
       releases the pair to class B; high for at most 1 us
   * - VTUNE
     - analog input
     - 0.1 to 0.8 V
     - tune, ground-referred; frequency rises with VTUNE
   * - OUTP, OUTN
     - analog outputs
     -
     - LO to the divider, 30 fF per side
   * - TEST_EN
     - input, VDDD level
     -
     - test mode; low resets the sequencer at once
   * - TEST_CLK
     - input, VDDD level
     - 100 MHz
     - clocks the sequencer and the comparator; must run while TEST_EN is high
   * - REF_LO, REF_HI, REF_COM
     - analog inputs
     - 0.3 to 0.9 V
     - bench levels for the amplitude test
   * - PASS_LO, PASS_HI, DONE
     - outputs, VDDD level
     -
     - test result bits, latched until TEST_EN falls

Inside the macro the sequencer drives THOLD and SEL and reads CMP; the analog
top cell (cells/saddle_tank.spice) has these three nets as ports, and the
sequencer (rtl/sequencer.sv) is placed beside it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - VDD
     - 0.85 to 0.95 V
   * - VDDD
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - load on OUTP and OUTN
     - 30 fF each (divider input)
   * - corners judged
     - tt (0.9 V, VDDD 1.2 V, 27 C); ss_cold (0.85 V, VDDD 1.08 V, -20 C,
       passives wcs); ff_hot (0.95 V, VDDD 1.32 V, 85 C, passives bcs)

Normal operation
----------------

In standby (EN low) the reference, the rail and one VBIAS replica finger with
its filter run, so VCT and VBIAS are settled; the pair's gates are held at VSS,
so the tank rests at VCT and does not start (the pair's loop gain at VBIAS is
1.2). EN rises with HOLD high: the hold switches take both gates to VHOLD and
the pair grows from its own disturbance. HOLD falls 10 ns later and the gates
fall to VBIAS through their gate RC, fed from the unfiltered replica for a few
tens of ns and then from the filter; the amplitude reaches 90% of its class-B
value within 30 ns of EN. It can overshoot first, and after a re-enable from a
short standby, or under mismatch, it takes longer than 30 ns to settle within
10%. Under mismatch the class-B amplitude and frequency then drift for tens of
microseconds, while the VBIAS filter moves from the standby replica's level to
the enabled replica's. HOLD must not stay high for more than 1 us, because the
hold swing is larger than the class-B swing.

VCT follows VREF, which the bias block holds within 1% over the VDDD range and
which rises from about 0.41 V at 27 C to 0.44 V at 85 C, because the class-B
amplitude needs more VCT hot; the amplitude is least at the bottom of the tune
range (Design notes, "VREF against VDDD, process and temperature").

After the supplies ramp from 0 in 1 us, every bias (VREF, VCT, VBIAS and its
filter, VHOLD, VBN) is within 1% of its final value within 3.1 us at
every corner, with EN low or high (powerup bench, CI run of 0e8f94c). EN may rise
4 us after the supplies; if EN is already high, the macro waits for its
own power-up timer before it enables the pair and the rail's feed-forward.

Electrical characteristics
--------------------------

Figures from the CI run of 0e8f94c (``signoff run signoff/saddle_tank.toml``).
"Extracted" means the whole circuit with the drawn core's own extracted netlist
and the other blocks as schematic; "schematic" means the block's schematic
alone or in its bench (a bench of the bias or rail with the core uses the
extracted core); "model" means the open-loop model, an estimate.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - LO swing at 30 fF, differential peak (V)
     - >= 0.3
     - 0.470
     - 0.378
     - 0.495
     - extracted
   * - settling from EN, within 10%, first enable, no mismatch (ns)
     - <= 30
     - 16.3
     - 16.7
     - 28.9
     - extracted
   * - class-B amplitude over tune and supply, single-ended peak (V)
     - 0.25 to 0.40
     - 0.276 to 0.323
     - 0.264 to 0.302
     - 0.262 to 0.318
     - extracted
   * - class-B amplitude at 85 C, VDDD 1.08 V and VTUNE 0.1 V, 80 to 100 ns
       after EN, single-ended peak (V)
     - >= 0.25
     - 0.266
     -
     - 0.258
     - extracted
   * - tune range at both supply ends (GHz)
     - covers 9.8 to 10.2
     - 9.562 to 10.387
     - 9.496 to 10.322
     - 9.632 to 10.448
     - extracted
   * - pushing, 0.85 to 0.95 V, each end held, 52 to 60 ns after EN (MHz/V)
     - <= 150
     - 24.6
     - 17.4
     - 79.4
     - extracted
   * - total power, normal operation (mW)
     - <= 4 at tt
     - 3.91
     - 3.29
     - 4.38
     - extracted
   * - standby power, EN low (mW)
     - <= 0.15 at tt (plan)
     - 0.148
     -
     -
     - schematic
   * - standby: tank amplitude 30 to 40 ns after a 1 mV kick, EN low (mV)
     - < 1
     - 0.000
     - 0.000
     - 0.000
     - extracted
   * - phase noise at 1 MHz (dBc/Hz)
     - <= -98
     - -102.4
     - -101.5
     - -102.7
     - model, estimate
   * - loaded Q
     -
     - 6.89
     - 7.08
     - 6.77
     - model
   * - start-up margin at the hold level (dB)
     -
     - 5.2
     - 5.4
     - 4.6
     - model
   * - model amplitude against the transient (%)
     - <= 10
     - 5.3
     - 5.0
     - 4.9
     - model
   * - VCT to frequency, 50 to 60 ns after a 30 mV step (MHz/V)
     - within 100
     - 60
     - 30
     - 88
     - extracted
   * - VBIAS noise at 1 MHz at the core's port (nV/rtHz)
     - <= 4.5
     - 2.42
     - 3.81
     - 2.77
     - schematic
   * - detector tracking, worst of 10 samples (%)
     - <= 15
     - 7.7
     - 6.8
     - 9.5
     - schematic
   * - VCT start-up from the supply ramp, EN low / high (ns)
     - <= 2000
     - 1379 / 1392
     - 1750 / 1702
     - 1114 / 1176
     - schematic
   * - every bias within 1% after the supply ramp, EN low / high (us)
     - <= 10
     - 2.26 / 2.26
     - 2.84 / 3.04
     - 1.99 / 1.98
     - schematic
   * - VBIAS from 20 ns after a 10 ns hold's release (mV)
     - <= 1
     - 0.57
     - 1.26
     - 0.85
     - schematic; unmet at ss_cold
   * - rail phase margin, worst of three loads (deg)
     - >= 45
     - 50.0
     - 46.0
     - 45.4
     - schematic
   * - test mode, wrong or missing bits
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - frequency at mid tune (GHz)
     -
     - 10.04
     - 9.98
     - 10.10
     - extracted

The power at ff_hot (4.38 mW) is above 4 mW; the specification states power at
typical only. Pushing is largest at the top of the tune range: 24.6, 17.4 and
79.4 MHz/V at VTUNE 0.8 V at tt, ss_cold and ff_hot, so the specification's
stretch row of 75 MHz/V is missed at ff_hot. Limits marked "plan" or without a
specification row are the project's own. The sequencer's slack is 1.93 ns (setup, slow corner) and 0.12 ns
(hold, fast corner) with a 5% derate, routed with no violation.

Curves
------

.. figure:: tuning.png

   Frequency against VTUNE at the three corners, each corner at both supply
   ends (tuning bench, extracted core, CI run of 0e8f94c).

.. figure:: top_tt.png

   Start-up envelope from EN at tt: tank and LO, hold released at 10 ns (top
   bench, extracted core, CI run of 0e8f94c).

.. figure:: phase_noise.png

   Phase-noise estimate against offset at the three corners with each term:
   Leeson's of the tank and pair, VCT, VBIAS, the gate resistors and the
   varactor-node resistors on both sides, and the pair's flicker noise (model
   bench, CI run of 0e8f94c).

.. figure:: detector.png

   Detector reading (DET - REP) against single-ended tank amplitude at the
   three corners, with the gain fixed at tt (detector bench, schematic).

.. figure:: core_layout.png

   Drawn core.

doc/plots.py draws the first four from a ``signoff run`` folder; layout/plot.py
draws the layout.

Test procedure
--------------

Production test reads the class-B amplitude through the detector and the
comparator. The detector's reading DET - REP is the tank's single-ended
amplitude times the detector gain G, 0.6076 V/V, fixed at typical. A bench
level for an amplitude A is therefore

  REF_x = REF_COM + G * A

with REF_COM, REF_LO and REF_HI each between 0.3 and 0.9 V. For the
specification's amplitude window of 0.25 to 0.40 V and REF_COM = 0.35 V, the
levels are REF_LO = 0.502 V and REF_HI = 0.593 V. The detector tracks within
15% over 0.15 to 0.45 V, so a part within that margin of a level can read
either way.

With EN high and HOLD low, the test raises TEST_EN with TEST_CLK running at
100 MHz. The sequencer holds the pair at start-up bias for one cycle (THOLD),
releases it, waits for class B to settle and takes two comparator decisions at
each level. PASS_LO is set when both decisions read above REF_LO, PASS_HI when
both read below REF_HI; a pair of decisions that disagree clears the bit.
DONE rises with the result and the bits stay latched until TEST_EN falls.

.. list-table::
   :header-rows: 1

   * - rising edge of TEST_CLK after TEST_EN
     - sequencer
   * - 1, 2
     - reset released through two flops
   * - 3
     - THOLD high (start-up bias)
   * - 4
     - THOLD low: release to class B
   * - 5 to 7
     - wait (class B settles within 20 ns of release); SEL low (REF_LO); the
       comparator samples while TEST_CLK is low and decides while it is high
   * - 8
     - first REF_LO decision captured; SEL high (REF_HI)
   * - 9
     - second REF_LO decision captured
   * - 10, 11
     - REF_HI decisions captured
   * - 12
     - PASS_LO, PASS_HI and DONE latched

One sequence takes 12 cycles, 120 ns. SEL stays at REF_HI after DONE until
TEST_EN falls. TEST_CLK must run while TEST_EN is high: the start-up hold is
released only by the clock count, and the comparator parks its front end when
the clock stops. TEST_EN low resets the sequencer asynchronously, so THOLD,
SEL and the result bits fall at once even with the clock stopped.

Test mode starts from normal operation: EN raised with HOLD as above and the
oscillator settled in class B. The test-mode bench starts each part with EN
high from its operating point and TEST_EN at 5 ns; a TEST_EN edge closer to
the EN edge was not characterised. EN must not rise without HOLD: with the
pair idle the rail's feed-forward current has no load and VCT runs up to about
0.8 V at tt until the pair starts (Design notes, "Test mode").

The sequencer is placed and routed with the kit's stock OpenROAD flow
(flow/run.sh): 59 standard cells (15 flip-flops, 1221 um2) in a 70 by 70 um
core on a 115 by 115 um die.

Open rows
---------

signoff/pending lists what is open, with its figure:

- VBIAS is 1.3 mV from its final value 20 ns after a hold's release at ss_cold
  against the own row's 1 mV.
- The detector misses 15% at ff, 85 C, VDD 0.85 V and VDDD 1.32 V (15.7%), a
  crossing of the specification's ranges.
- The core configuration's extraction rows stand as tool rows: signoff's
  extraction refuses the project's own extracted netlist, which the
  whole-circuit benches simulate instead.
- The switched-capacitor band selector is not built.
