Design review table
===================

Findings of the plan review ("saddle_tank design review of the plan"), of the
second review, of the review of revision 2 (the regulated centre tap) and of
the review of the built revision 2 and of revision 3, and of a later finding,
with the case that fails, the fix taken and the test or run that covers it. "Built" means the test exists and runs in CI.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR1
     - serious
     - start-up switch on VBIAS: gates climb through a 3 to 4.6 ns RC while the
       1 mV disturbance rings down, so the release amplitude can be too small
     - PMOS hold switches from VHOLD to each gate (cells/core.spice, xs1, xs2;
       revision 2, see DR11), EN raised with the initial condition
     - top bench, settle_ns and release_amp_v at every corner (built); model
       bench sustaining amplitude, zero at every corner, so release needs no
       minimum amplitude (built)
   * - DR2
     - serious
     - core current budgeted at 1.4 mA, power over 4 mW
     - core current and loaded Q measured; class-B budget 2.8 mA
     - power row at tt (built); loaded Q from the model bench, 7.2 to 7.5 (built)
   * - DR3
     - serious
     - at VGS equal to threshold the tail-less pair swings toward VDD/(1+k),
       which follows VDD
     - measured in the first cut (Design notes, "Amplitude against bias and
       supply"): not bias-set; revision 2 puts the centre tap on the regulated
       rail VCT, which sets the supply-limited amplitude
     - tuning bench amplitude rows and pushing row (built), peak device
       voltages in the top bench (built)
   * - DR4
     - serious
     - two-pair StrongARM compares at two common modes; REP near threshold
       scales the trip point
     - switched-capacitor front end on VDDD, one input pair
       (cells/comparator.spice)
     - comparator bench with REP at 0.25 and 0.65 V (built); test_mode row at
       every corner (built)
   * - DR5
     - serious
     - test-mode transient and CI time over the 30 minute run limit
     - one 170 ns test-mode transient, CPU time measured per bench
     - CPU table in Design notes (built); CI time of the whole run (built)
   * - DR6
     - serious
     - equal-density replica follower: 14% nonlinearity, fails at ff_hot
     - tank followers share one sink equal to the replica's, 4 um2 gates
       (cells/detector.spice)
     - detector_tracking row, ten samples at three corners (built)
   * - DR7
     - moderate
     - coupling cap half the varactor: MIM corner dominates the tune margin
     - coupling cap at least twice the varactor's largest capacitance
     - tuning bench at every corner (built); crossing runs, outside CI (recorded in the Design notes)
   * - DR8
     - moderate
     - buffer gate at the tank DC level clips at ss_cold
     - buffer gates AC-coupled through cap_cmim, bias from VDDD through rhigh
       (cells/buffer.spice)
     - function_corners row (built)
   * - DR9
     - moderate
     - hold swing near VDD stresses LV devices; THOLD held by a stopped clock
     - class-B top of 0.36 V, HOLD at most 1 us, TEST_CLK required in test
       mode
     - peak_vgs_v, peak_vgd_v, peak_vds_v of the top bench (built); datasheet,
       test procedure (built)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - case
     - finding
     - resolution
     - test or run
   * - 1
     - top and tuning run on the schematic core, so rows binding on the
       extracted core can pass before wiring is added
     - the core is drawn; every whole-circuit bench simulates its own
       extracted netlist (the configuration's core cell), since signoff's
       extraction refuses it (signoff/pending, core:pex)
     - top, tuning, amplitude and core_tune benches on the extracted core (built)
   * - 2
     - a synchronous sequencer reset leaves THOLD at its power-up value with
       TEST_CLK stopped, holding the gates at VDD
     - rule for the sequencer: reset asserted asynchronously by TEST_EN low,
       released through two flops on TEST_CLK; the Icarus test checks THOLD low
       before any clock edge
     - sequencer bench in Icarus: reset test with the clock stopped from time
       zero and after TEST_EN falls (built); logic fault with a synchronous
       reset, caught by that bench (built)
   * - 3
     - buffer gates resting at VDDD put the follower source above its drain at
       VDD 0.85 V and VDDD 1.32 V
     - follower gates one replica VGS above VDD/2, bias fed from VDDD
       (cells/buffer.spice)
     - row lo_swing_ff_low_vdd: top bench at ff_hot with VDD 0.85 V (built)
   * - 4
     - tune-range figures took the best supply
     - range found per supply; freq_min_ghz is the highest per-supply bottom,
       freq_max_ghz the lowest per-supply top (saddle_tank/post.py)
     - pytest cases in both orders (built); tuning bench (built)

Review of revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR10
     - serious
     - detector replica gate at VCT leaves REP at or below 0 V and the sinks
       crushed, so replica subtraction fails at 0.15 V
     - followers AC-coupled through 296 fF (10.9 times the gate node), follower
       and replica gates biased from one level of about 0.85 V from VDDD
       (cells/detector.spice)
     - detector_tracking at three corners with ten samples, detector_rep_level
       and detector_det_level (built); test_mode row (built)
   * - DR11
     - serious
     - hold at VHOLD = VCT leaves the pair in weak inversion at ss_cold; an NMOS
       switch at the working hold level is off
     - VHOLD from a replica at 28 uA/um (cells/bias.spice); PMOS hold switches
       of 32 um, 250 ohm at ss_cold, well on VHOLD (cells/core.spice)
     - top bench settle_ns and release_amp_v at every corner, bias_hold_ready
       row (built); crossing runs (recorded in the Design notes); model
       start-up margin, 5.0 to 5.5 dB (built)
   * - DR12
     - serious
     - the pair's hold current arrives at EN while the pass device is nearly
       off, and VCT misses release unless the decoupling is 230 to 570 pF
     - feed-forward on with EN into the mirror input, set just under the least
       class-B current (the loop can only add current), 100 pF of cap_cmim, and
       a PI error amplifier whose zero sits near 18 MHz so that VCT is back within
       20 ns (cells/rail.spice)
     - startup row (EN low and high), top bench settling at every corner, rail
       bench at hold load (built)
   * - DR13
     - serious
     - pass gate driven from an amplifier on VDDD gives almost no rejection from
       VDD and pushes the frequency through VCT
     - pass device as the output of a 1:50 PMOS mirror on VDD whose input the
       amplifier sinks, so the pass gate moves with VDD
     - rail_rejection row and pushing row at every corner (built)
   * - DR14
     - moderate
     - the test sequence counted 80 ns but needs about 11 cycles
     - cycle table of 12 cycles in the plan and the datasheet; the testmode
       bench runs the in-window and out-of-window parts as two copies of the
       whole circuit in one 123 ns transient, since Icarus runs once per
       ngspice process
     - test_mode row at every corner (built)
   * - DR15
     - serious
     - power budget at the ideal class-B current; every sustaining point draws
       1.3 to 1.4 times that
     - operating point chosen from a characterisation (Design notes, "Operating
       point"): VCT about 0.38 V, pair 80 um, 14 uA/um replica, svaricap at
       l = 0.3 um, 0.9 Mohm varactor bias, lean buffer
     - power row at tt, amplitude rows (built); phase_noise row (built, unmet:
       signoff/pending, Design notes "Phase noise")

Review of the built revision 2 and of revision 3
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR16
     - serious
     - the varactor gates on 0.9 Mohm behind 3.5 pF (45 kHz corner) follow the
       tank's common mode at 1 MHz, so VCT moves the frequency by about
       -1.05 GHz/V there, not by its DC figure
     - varactor nodes on 2 kohm of rhigh a side, corner 13 to 32 MHz over
       the corners (cells/core.spice, drawn)
     - sensitivity bench, vct_sensitivity row at every corner (built); model
       bench, pn_vct and the VCT sensitivity at 1 MHz at every corner (built)
   * - DR17
     - serious
     - the pair's gate capacitance near threshold acts as a varactor (about
       -1 GHz/V on the gates' DC level); the 6 kohm gate resistors and the
       unfiltered replica set the gate node's noise
     - VBIAS filtered at its common node (cells/bias.spice), gate resistors
       about 3 kohm a side (cells/core.spice)
     - bias_noise bench, vbias_noise row (built); sensitivity bench, gate
       figures printed (built); model bench, pn_vbias and pn_gate_r at every
       corner (built); vbias_filter_bypass fault (built)
   * - DR18
     - serious
     - the replica's 8 kHz filter settles about 0.1 ms after power-up, untimed
     - 8 kHz filter removed; the VBIAS and VREF filters bypassed from the
       power-up timer
     - powerup bench, powerup row at every corner, EN low and high (built);
       datasheet wait from it
   * - DR19
     - serious
     - the startup bench loads VCT with a switched resistor and judges it
       against its own average; with the real pair and VBIAS not ready, VCT
       sits at VDD
     - the rail's feed-forward and the pair's gates enabled by ENR, EN once
       the power-up timer has run, so VBIAS is ready first
     - startup bench with the core at DC on the real VBIAS, VCT judged
       against VREF, EN low and high at every corner (built)
   * - DR20
     - serious
     - gates at a ready VBIAS in standby would start the pair (loop gain 1.2)
     - the port switch pulls the gates to VSS until ENR; one replica finger
       always on keeps the filter ready
     - standby bench, standby_amplitude row at every corner (built);
       standby_power row (built)
   * - DR21
     - serious
     - the hold current and the released gates' charge would lift the VBIAS
       filter by 10 to 20 mV for microseconds
     - the gates float with the hold, then take the raw replica for 30 to
       80 ns after release, then the filter
     - bias_hold bench, bias_hold row at every corner (built); power row (built)
   * - DR22
     - serious
     - a band selector with default code 1 shrinks the varactor's share, so
       tune_bottom fails
     - code 0 (bank off) the default and the highest band (plan)
     - not built: the band selector is not yet drawn or simulated
       (signoff/pending, band_selector)
   * - DR23
     - serious
     - the phase-noise budget counted per-side sources once
     - each per-side source counted on both sides with its side's share of K,
       resistor noise at the corner's R and T
     - model bench, each term at every corner, the rhigh noise checked against
       4kTR at each geometry (built)

After revision 3
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR28
     - serious
     - ff, 85 C, VDDD 1.08 V, VTUNE 0.1 V: class B 0.216 V; VREF followed VDDD and process
     - VREF from its own process-flat V-to-I, self-cascoded
     - class_b bench, amplitude_low_hot_low_vddd row (built)
   * - DR29
     - moderate
     - after a re-enable from a short standby, or under mismatch, the
       amplitude takes longer than 30 ns of EN to settle within 10%
     - the datasheet claims the 90% reach within 30 ns; 10% for a first
       enable without mismatch
     - not run here
   * - DR30
     - serious
     - the tuning bench's pushing read VCT's recovery after EN (191 MHz/V
       at ss_cold), not the supply
     - each supply end held for the whole run, both read 52 to 60 ns after EN
     - tuning bench, pushing row (built)
