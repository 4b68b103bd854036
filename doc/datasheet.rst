saddle_tank datasheet
=====================

saddle_tank is a 10 GHz class-B cross-coupled LC VCO hard macro on IHP SG13G2,
the local oscillator of an X-band transceiver. A tail-less NMOS cross-coupled
pair drives a 0.5 nH differential inductor whose centre tap sits on a regulated
rail (VCT, about 0.38 V), so the class-B amplitude is set by VCT and a replica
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

In standby (EN low) the reference and the rail run, so VCT is settled and the
tank rests at VCT with the pair off. EN rises with HOLD high: the hold switches
take both gates to VHOLD and the pair grows from its own disturbance. HOLD falls
10 ns later and the gates fall to VBIAS through their gate RC; the amplitude
settles to its class-B value within 30 ns of EN. HOLD must not stay high for
more than 1 us, because the hold swing is larger than the class-B swing.

After power-up the reference and VCT settle within 2 us, but the filter on the
VBIAS replica's current source settles over about 0.1 ms (20 us time
constant), so EN should rise no earlier than 0.1 ms after the supplies; earlier
starts were not characterised.

Electrical characteristics
--------------------------

Figures from the CI run of cc6294e (``signoff run signoff/saddle_tank.toml``).
"Extracted" means the whole circuit with the drawn core's own extracted netlist
and the other blocks as schematic; "schematic" means the block's schematic
alone or in its bench; "model" means the open-loop model, an estimate.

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
     - 0.466
     - 0.376
     - 0.493
     - extracted
   * - settling from EN, within 10% (ns)
     - <= 30
     - 21.8
     - 18.8
     - 10.3
     - extracted
   * - class-B amplitude over tune and supply, single-ended peak (V)
     - 0.25 to 0.40
     - 0.277 to 0.317
     - 0.258 to 0.298
     - 0.275 to 0.317
     - extracted
   * - tune range at both supply ends (GHz)
     - covers 9.8 to 10.2
     - 9.556 to 10.367
     - 9.511 to 10.326
     - 9.626 to 10.426
     - extracted
   * - pushing, 0.85 to 0.95 V (MHz/V)
     - <= 150
     - 64.6
     - 32.0
     - 76.7
     - extracted
   * - total power, normal operation (mW)
     - <= 4 at tt
     - 3.75
     - 3.15
     - 4.23
     - extracted
   * - standby power, EN low (mW)
     - <= 0.15 at tt (plan)
     - 0.121
     -
     -
     - schematic
   * - phase noise at 1 MHz (dBc/Hz)
     - <= -98
     - -91.2
     - -91.4
     - -90.4
     - model, estimate; unmet
   * - loaded Q
     -
     - 7.27
     - 7.48
     - 7.21
     - model
   * - start-up margin at the hold level (dB)
     -
     - 5.4
     - 5.5
     - 5.0
     - model
   * - model amplitude against the transient (%)
     - <= 10
     - 1.0
     - 0.6
     - 0.7
     - model
   * - detector tracking, worst of 10 samples (%)
     - <= 15
     - 7.7
     - 6.8
     - 9.5
     - schematic
   * - VCT start-up from the supply ramp, EN low / high (ns)
     - <= 2000
     - 1037 / 991
     - 1378 / 1199
     - 861 / 883
     - schematic
   * - rail phase margin, worst of three loads (deg)
     - >= 45
     - 57.4
     - 53.8
     - 59.4
     - schematic
   * - test mode, wrong or missing bits
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - frequency at mid tune (GHz)
     -
     - 10.03
     - 9.99
     - 10.09
     - extracted

The power at ff_hot (4.23 mW) is above 4 mW; the specification states power at
typical only. The sequencer's slack is 1.93 ns (setup, slow corner) and 0.12 ns
(hold, fast corner) with a 5% derate, routed with no violation.

Curves
------

.. figure:: tuning.png

   Frequency against VTUNE at the three corners, each corner at both supply
   ends (tuning bench, extracted core).

.. figure:: top_tt.png

   Start-up envelope from EN at tt: tank and LO, hold released at 10 ns (top
   bench, extracted core).

.. figure:: phase_noise.png

   Phase-noise estimate against offset at the three corners (model bench).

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

- Phase noise at 1 MHz misses -98 dBc/Hz by 7 to 8 dB at every corner (model
  estimate). VCT and VBIAS noise reach the frequency at about 1 GHz/V at
  1 MHz; three recorded attempts are in the Design notes.
- The detector misses 15% at ff, 85 C, VDD 0.85 V and VDDD 1.32 V (15.7%), a
  crossing of the specification's ranges.
- The core configuration's extraction rows stand as tool rows: signoff's
  extraction refuses the project's own extracted netlist, which the
  whole-circuit benches simulate instead.
- The circuit fault aimed at the model cannot be judged while phase noise is
  unmet.
- The switched-capacitor band selector is not built.
