Design notes
============

Measurements that set the design, and each design failure met on the way with
its cause and fix. Runs named "char" are hand runs of a characterisation deck at
tt through ``benches/char/run.sh DECK`` (output in build/char/); runs named
"sim" are ``signoff sim signoff/saddle_tank.toml BENCH --corner CORNER``. The
first sections are those of the first cut (centre tap on VDD), run on
2026-12-24 on that cut's cells; the sections from "Operating point" on are
those of revision 2 (centre tap on the regulated rail VCT), run on 2026-12-25,
and from the drawn core on the whole-circuit benches simulate the core's own
extracted netlist; "Revision 3" (phase noise closed in the tank and the bias)
was run on 2026-12-25 on its own cells.

Amplitude against bias and supply (DR3)
---------------------------------------

Core alone with the inductor model, ideal VBIAS, 15 fF per side for the buffer
and detector, VTUNE 0.45 V, hold released at 10 ns, read over 32 to 40 ns
(run: char amplitude.sp).

.. list-table::
   :header-rows: 1

   * - VBIAS (V)
     - 0.70
     - 0.72
     - 0.73
     - 0.74
     - 0.75
     - 0.76
     - 0.78
     - 0.80
   * - single-ended peak (V)
     - 0.001
     - 0.062
     - 0.187
     - 0.289
     - 0.362
     - 0.414
     - 0.483
     - 0.528
   * - core current (mA)
     - 2.23
     - 2.58
     - 3.06
     - 3.66
     - 4.20
     - 4.64
     - 5.32
     - 5.83

.. list-table::
   :header-rows: 1

   * - VDD (V), VBIAS 0.75 V
     - 0.85
     - 0.90
     - 0.95
   * - single-ended peak (V)
     - 0.323
     - 0.362
     - 0.400
   * - core current (mA)
     - 3.94
     - 4.20
     - 4.47

Finding: the amplitude is set neither by the bias alone nor by the supply
alone. Near threshold (VBIAS about 0.5 to 0.6 V, true class B) the tail-less
pair is bistable: its large-signal transconductance grows with amplitude, so
after release the ring either dies or runs up to the supply-limited swing (a
40 um pair at VBIAS 0.6 V settled at 1.3 V differential and 6.8 mA). A stable,
bias-set amplitude exists only in class AB just above onset, where it moves
about 6.5 V per volt of VBIAS and 0.39 V per volt of VDD, and where the onset
itself moves with the tank resistance across the tune range. The amplitude
window of 0.25 to 0.40 V and the 4 mW power limit cannot both be held this way
over tune, supply and corners (tuning bench at tt: 0.08 to 0.58 V). The plan's
fallback, the centre tap on a regulated rail or a tail source, is for the
first review; amplitude and power stay pending until then.

Loaded Q, core current and varactor (DR2, DR7)
----------------------------------------------

Varactor branch alone (coupling cap_cmim 43 um square in series with the
svaricap group, rhigh gate bias), differential, at 10 GHz (run: char
varactor.sp).

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - 0.1
     - 0.2
     - 0.3
     - 0.45
     - 0.6
     - 0.7
     - 0.8
   * - branch C differential (fF)
     - 498
     - 477
     - 455
     - 424
     - 400
     - 387
     - 376
   * - branch Q
     - 30.1
     - 31.1
     - 32.2
     - 33.9
     - 35.1
     - 35.7
     - 36.3

Whole tank with buffer, detector and the pair at rest (VBIAS 0), small-signal
(same run):

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - f0 (GHz)
     - differential Rp (ohm)
     - loaded Q
   * - 0.1
     - 9.49
     - 256
     - 8.53
   * - 0.45
     - 10.18
     - 296
     - 9.20
   * - 0.8
     - 10.72
     - 329
     - 9.71

The branch Q is 30 to 36 against the plan's 35, so the loaded Q is 8.5 to 9.7
against 9. Core current in class B at tt and mid tune is about 4.6 mA at the
bias the replica gives (0.77 V), against the 2.8 mA budget: the pair needs
this overdrive to hold oscillation at the low end of the tune range (see
above), which is where the 4 mW limit is lost.

Start-up at ss_cold
-------------------

The top bench at ss_cold (run: sim top ss_cold) settles only at 51.9 ns, to
0.22 V per side and 0.217 V of LO swing; the ring at release is 5.5 uV.
Two causes, found with the top deck cut to 12 ns and an AC run of the held
tank (EN and HOLD high, differential current into the tank):

- the 2 um start-up switches take the gates from 0 to 0.8 V in about 4 ns at
  ss_cold (0.2 ns at tt), while the 1 mV ring decays with the tank's 0.3 ns;
- with the gates held at VDD the pair gives gm 10.3 mS per device at ss_cold
  (13.4 mS at tt), so the held tank has a net differential resistance of only
  -1.84 kohm (-0.66 kohm at tt): growth of about 1.9 ns per neper. Wider
  switches load the gates and make it worse (-10.7 kohm with 8 um).

This is work for the corners: a pair with more hold gm per class-B current,
or a stronger switch that does not stay on the gate, and the release ratio
of at least 2 that the architecture budgets.

Device stress
-------------

Peak drain-source voltage of the pair in class B (top bench, last 10 ns):
1.32 V at tt, 1.09 V at ss_cold and 1.47 V at ff_hot, against the 1.32 V
that the architecture allows (runs: sim top at each corner). The ff_hot
figure follows from the amplitude of 0.53 V per side, above the window.

CPU time at ss_cold (DR5)
-------------------------

Elapsed time of each single-threaded ngspice run at ss_cold, on an otherwise
idle machine, taken as its CPU time (runs: sim BENCH ss_cold, one bench at a
time).

.. list-table::
   :header-rows: 1

   * - bench
     - runs at ss_cold
     - s per run
     - s in all
   * - top (60 ns, whole circuit)
     - 1 (2 at ff_hot, row lo_swing_ff_low_vdd)
     - 170
     - 170
   * - tuning (6 x 60 ns, whole circuit)
     - 1
     - 160
     - 965
   * - detector
     - 10 samples
     - 1
     - 10
   * - comparator (220 ns)
     - 1
     - 51
     - 51
   * - bias_start
     - 1
     - 3
     - 3
   * - inductor
     - tt only
     - 1
     - 1
   * - model (S-parameters, .noise, 40 ns of the core; two processes)
     - 1
     - 100
     - 100
   * - testmode (two whole circuits, 123 ns, 2 ps steps)
     - 1
     - 380
     - 380
   * - sequencer (Icarus), flow (OpenROAD, two cores)
     - once, no corner
     - 1 and 60
     - 61

The model, testmode, sequencer and flow rows are from single runs while the
work was done (the testmode figure at ss_cold, the others at tt), the tuning row
from the CI run of c302d1c under its full load; the rest of the table is from
the first cut. In the first cut: about 15 CPU minutes per corner; the tuning
bench was three quarters of it
and its longest single run, well inside signoff's 30 minute limit. The
whole CI run (.ci/run on a clean clone, 8 cores, 2026-12-24) took 16 min 53 s
and 57.8 CPU minutes, against the plan's 30 minutes and 200 CPU minutes.

The whole CI run of revision 2 (.ci/run on a clean clone with an empty HOME,
8 cores, 2026-12-25) took 13 min 39 s and 81 CPU minutes, the drawn core, its
extraction and both configurations included, against the plan's 30 minutes and
200 CPU minutes.

With the model, the sequencer's bench and flow and the test mode added (.ci/run
on a clean clone of 8dc14cf with an empty HOME, 8 cores, 2026-12-25), the whole
CI run took 20 min 45 s and 132 CPU minutes; signoff's whole-circuit spec
checks took 915 s and its fault runs 276 s.

Revision 3 adds the sensitivity bench (three 100 ns transients of the core with
its loads, about 295 CPU s a corner: sim sensitivity tt, alone on the machine),
the powerup, standby, bias_hold and bias_noise benches (each under a minute a
corner; standby is a 40 ns whole-circuit transient) and the VBIAS filter bypass
fault (three model runs). The CI run of a0e9517 (.ci/run on a clean clone
with an empty HOME, 8 cores) took 35 min 8 s and 210 CPU minutes, over the
200 CPU minute limit: signoff's spec checks took 1637 s and its fault runs
435 s, two of the four faults being three model runs each. The reference filter
fault was then retired (README, planted faults), and the CI run of b013d26
took 33 min 49 s and 195 CPU minutes, just under the limit and over the plan's
30 minute aim; a machine of 2 cores would take about 98 minutes of the 120.

The class_b bench adds two 100 ns whole-circuit runs (about 216 s each at 2 ps,
alone on the machine). The first CI run with it (2d332cf) took 40 min 35 s and
229 CPU minutes, so the whole-circuit benches that ran at 1 ps steps (tuning,
sensitivity, top and the amplitude bench) now run at 2 ps. Against 1 ps steps
2 ps read the frequency about 0.4% and the amplitude 0.6 to 1% low (tuning at
tt: top of the range 10.380 against 10.423 GHz, lowest amplitude 0.277 against
0.280 V; amplitude bench at tt: 0.3203 against 0.3223 V), the VCT sensitivity
60.0 against 55.6 MHz/V at tt and the settling 28.9 against 28.7 ns at ff_hot;
the core_tune bench keeps 1 ps for the top of the tune range. The CI run of
73dad1a (.ci/run on a clean clone with an empty HOME, 8 cores) took 32 min 16 s
and 180 CPU minutes (10711 s user, 63 s system), under the 200 CPU minute limit
and just over the 30 minute aim; a machine of 2 cores would take about 90
minutes of the 120. The same benches in the CI run of 5bc6d91 (documents only
changed) took 34 min 9 s and 197 CPU minutes, so the CPU figure moves by about
a tenth with the machine's load and the margin to 200 is thin: a new bench
needs a cut elsewhere. Per bench in that run (each run's wall time under the full
load, summed, in minutes): testmode 51, tuning 29, amplitude 22, sensitivity
17, model 15, top 11, class_b 9; the planted faults took 494 s of wall time.

The tuning bench with each supply end held ("Pushing in settled class B") runs
six 60 ns transients a corner in place of three of 70 ns. The CI run of c302d1c
took 35 min 1 s and 207 CPU minutes (12298 s user, 105 s system), over the
limit: tuning 51, testmode 41, amplitude 22, sensitivity 16 and top 11 minutes
(wall times summed, as above), the model's three runs 18 CPU minutes by the
model's own count, and the VBIAS filter bypass fault three more model runs, 16.
That fault now aims at the vbias_noise row, a .noise of the bias block that
takes seconds a corner. The CI run of c77ad45 (.ci/run on a clean clone with an
empty HOME, 8 cores) took 27 min 25 s and 174 CPU minutes (10378 s user, 83 s
system): tuning 47, testmode 34, amplitude 19, sensitivity 17, top 11,
comparator 9, class_b 7, the model 17 CPU minutes, and the planted faults 138 s
of wall time. The tuning run of each corner, about 15.5 minutes under the full
load, is the longest single run, inside signoff's 30 minute limit; a machine of
2 cores would take about 87 minutes of the 120. The same benches in the CI run
of 0cb36a4 (a change of the post scripts only, figures the same) took 30 min
11 s and 192 CPU minutes (11453 s user, 92 s system): the margin to 200 is
again thin, and a new bench still needs a cut elsewhere. The CI run of
0e8f94c (the drawn core's dc block moved, one more planted fault, which
rebuilds the GDS and counts its shapes in seconds) took 31 min 41 s and 196
CPU minutes (11694 s user, 95 s system), the planted faults 201 s of wall
time; the same benches have taken 174 to 196 CPU minutes from run to run.

Simulator notes
---------------

- In the first cut the comparator's sampling plates, mid level and latch
  floated with TEST_CLK stopped, the operating point failed and the whole-circuit
  benches needed forty nodesets on the comparator and rshunt on every node.
  Since revision 2 the comparator holds every node at a level with the clock
  stopped, and the benches start from a plain operating point.
- The benches apply the 1 mV initial condition as 0.5 fC pushed into the tank in
  the first 10 ps. An .ic of 1 mV on the tank nodes would also start the
  inductor with 0.4 mA (the operating point forces the voltage across its
  series resistance), a disturbance about ten times larger.
- ``signoff sim`` runs a bench with the ``at`` of the row that names it, and
  ``--at`` replaces only the keys it gives: a class_b run at -20 C needs
  ``--at temp=-20`` too, or it runs at the row's 85 C.
- The kit's sg13_hv_svaricap has a substrate diode with a junction potential
  of 0.1 V, which the temperature update drives negative above about 55 C;
  every transient then stops at its first time point. The diode hangs between
  the VTUNE source and VSS, so the whole-circuit and core benches hold its
  instances at 27 C with alter; nothing else sees it.

Operating point (DR15)
----------------------

Core alone with the inductor model, ideal VCT, VBIAS and VHOLD sources, the
buffer and detector inputs as 39 fF per side (their benches' cin_ff), hold
released at 10 ns, read over 32 to 40 ns (run: char operating_point.sp, core
sizes of this commit, schematic wiring). VBIAS 0.574 V and VHOLD 0.640 V are the
replica levels at 14 and 28 uA/um of pair finger at tt.

.. list-table::
   :header-rows: 1

   * - VCT (V)
     - VBIAS (V)
     - pair (um)
     - gate block (um side)
     - VTUNE (V)
     - single-ended peak (V)
     - core current (mA)
     - f (GHz)
   * - 0.34 / 0.36 / 0.38 / 0.40
     - 0.574
     - 80
     - 20
     - 0.45
     - 0.282 / 0.304 / 0.325 / 0.347
     - 2.86 / 3.03 / 3.21 / 3.39
     - 10.363 / 10.364 / 10.364 / 10.364
   * - 0.38
     - 0.547 / 0.574 / 0.607
     - 80
     - 20
     - 0.1
     - 0.275 / 0.311 / 0.337
     - 2.77 / 3.30 / 3.84
     - 9.864 / 9.844 / 9.821
   * - 0.38
     - 0.574
     - 60 / 80 / 100
     - 20
     - 0.1
     - 0.261 / 0.311 / 0.334
     - 2.62 / 3.30 / 3.78
     - 10.071 / 9.844 / 9.641
   * - 0.38
     - 0.574
     - 80
     - 14 / 20 / 28
     - 0.1
     - 0.260 / 0.311 / 0.330
     - 2.93 / 3.30 / 3.54
     - 9.965 / 9.844 / 9.769

The amplitude moves 1.08 V per volt of VCT and the core current stays near
10.5 mA per volt of amplitude whatever the width, bias density or coupling, the
1.3 to 1.4 times ideal class B that the plan found. Power is therefore set by
the amplitude, which VCT sets, and the window's low end at the worst corner
sets VCT: about 0.38 V. The frequency moves 27 MHz per volt of VCT, a tenth of
the plan's 300 MHz/V, so the rail's noise reaches the phase noise far less
than budgeted. The lower bias density and the 60 um pair still decay at 40 ns (trend under
1), and in hand runs of the same core at ss_cold and ff_hot made while choosing
(not kept) 10 uA/um let the ring at VTUNE 0.1 V die at ff_hot. The hold density
of 28 uA/um gives the held pair its gm with PMOS switches of reasonable size.

Tank at rest (pair off, loads as capacitors, run: char varactor.sp): the varactor
branch (3.5 pF coupling, svaricap at l = 0.3 um, 0.9 Mohm bias) has a Q of 50
to 51 and 291 to 379 fF differential over the tune range; the tank's
differential resistance is 317, 352 and 375 ohm at VTUNE 0.1, 0.45 and 0.8 V
(loaded Q 9.9, 10.4 and 10.7), against 256 to 329 ohm of the first cut.

Rail
----

A wide PMOS pair (40 um / 0.5 um, 20 uA tail from the reference, weak
inversion) compares VCT with VREF; its output node is an integrator (0.9 pF
through about 10 kohm, zero near 18 MHz) that drives an NMOS sink on the input
of the 1:50 PMOS mirror on VDD. With EN the feed-forward sink adds 44 uA
(2.2 mA through the pass device at tt, set just under the least class-B
current, because the loop can only add current). In standby a further 19 pF
joins the integrator through a switch, which moves the zero to about 0.8 MHz:
there the load is only the 40 uA bleed, so the VCT pole and the mirror pole sit
at a few hundred kHz and a few MHz. VREF reaches the rail through an RC filter
in the bias block (0.55 Mohm, 4 pF, 70 kHz), bypassed in standby and for the
first microseconds after power-up, so that it is settled whenever EN rises.
The pair is wide and the filter is there for phase noise ("Phase noise" below).

Loop gain by injection at the amplifier's reference input with the loop closed
at DC, the pair as a resistor (114 ohm class B, 73 ohm hold), 100 pF at VCT
(run: CI run of cc6294e, rail bench at each corner):

.. list-table::
   :header-rows: 1

   * - corner
     - margin standby / class B / hold (deg)
     - crossing standby / class B / hold (MHz)
     - rejection at 1 MHz (dB)
     - noise at 1 MHz (nV/rtHz)
     - VCT class B (V)
   * - tt
     - 57.4 / 64.9 / 61.6
     - 3.4 / 39.1 / 59.5
     - 38.9
     - 21.4
     - 0.388
   * - ss_cold
     - 59.2 / 53.8 / 55.2
     - 4.5 / 59.6 / 70.2
     - 39.2
     - 18.2
     - 0.368
   * - ff_hot
     - 59.4 / 67.2 / 68.4
     - 1.7 / 19.4 / 36.5
     - 35.2
     - 27.3
     - 0.394

The class-B crossing is under the plan's 30 MHz at ff_hot, because the
feed-forward carries nearly all of the load there and the sink runs at a few
uA; settling is judged by the top bench instead. The output noise is still
above the plan's 20 nV/rtHz at ff_hot, and the plan's budget itself is too
loose ("Phase noise"). VCT in class B follows VREF to within a few mV; the
narrow pair of the first rail read about 10 mV high in oscillation (the
2f0 ripple rectified at its inputs), and VREF was trimmed up 2.7% (rppd from
63.5 to 65.2 um) to keep the amplitudes where they were.

Start-up from the 1 us supply ramp, EN low / high (same run): 1037 / 991 ns
at tt, 1378 / 1199 ns at ss_cold, 861 / 883 ns at ff_hot. Standby power
0.121 mW at tt.

Drawn core
----------

The core is drawn by layout/core.py (108.4 by 92.8 um, 10,060 um2, doc/core_layout.png),
DRC clean with the kit's decks and LVS matched (run: signoff run
signoff/core.toml). The kit's deck, in KLayout 0.30.8 and 0.30.12 here, does not
see two wide lines facing each other under its width-dependent spacing rules
(M1.e to M5.f): its check of metal against its own wide part drops the metal
edges that lie on the wide part. layout/rules.py adds the wide part's own space
check (row core_wide_space, 0 violations in the CI run of 0e8f94c), and the two
caps' bottom plates, both wide Metal5, are drawn 0.7 um apart against the 0.6 um
of M5.f; a planted fault that puts them 0.4 um apart is caught by that row.
Magic finds 435.6 fF, of which 227.3 fF lie inside the svaricaps (Magic does not
know the device and sees its gate-to-gate and gate-to-well capacitance as
wiring) and 2.2 fF on the rhigh bodies; both are in the kit's models already.
layout/extract.py keeps the other 206.1 fF on the schematic's nets and checks
that these three and the capacitance within one net add up to Magic's total
(make layout, 0e8f94c). signoff's pex refuses a netlist under half of Magic's
total, so the whole-circuit configuration simulates this
netlist as the core (signoff/pending). The drawn wiring put about 22 fF on each
tank node (10 fF estimated), 19 fF on each gate (3 fF estimated) and 27 fF on
each varactor node, mostly the coupling caps' Metal5 plates, and lowered the
top of the tune range by about 4%; the varactor was cut from seven groups and
one of Nx = 3 to six groups and one of Nx = 6 on the extracted core.

Crossings
---------

Each block's shortest bench at ss MOS with bcs passives (ss_bcs), ff MOS with
wcs passives (ff_wcs) and ff at 85 C with VDD 0.85 V and VDDD 1.32 V
(ff_hot_low_vdd), run with ``make crossings`` (configuration
crossings/crossings.toml, outside signoff/) on 2026-12-25. The detector,
buffer and comparator rows were run before the last trims of the varactor and
the rail's standby switch; amplitude and core_tune ran on the drawn core. The
rail, startup and bias_start rows were run again on the quieter rail and bias
("Phase noise"), just before VREF was trimmed up 2.7%.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss_bcs
     - ff_wcs
     - ff_hot_low_vdd
   * - rail, phase margin (deg) / rejection (dB) / noise (nV/rtHz)
     - 58.4 / 40.1 / 20.6
     - 67.4 / 35.9 / 23.8
     - 59.3 / 36.0 / 27.1
   * - startup, EN low / high (ns)
     - 1144 / 1050
     - 956 / 931
     - 856 / 878
   * - bias_start, hold ready (ns)
     - 2.01
     - 1.50
     - 1.20
   * - detector, error (%)
     - 2.5
     - 4.0
     - 15.7 (missed)
   * - buffer, LO swing (V) / current (mA)
     - 0.366 / 0.40
     - 0.399 / 0.62
     - 0.402 / 0.57
   * - comparator, wrong decisions
     - 0
     - 0
     - 0
   * - amplitude, single-ended class B at mid tune (V)
     - 0.310
     - 0.284
     - 0.313
   * - core_tune, top of the tune range on the extracted core (GHz)
     - 10.472
     - 10.252
     - 10.407

The ff MOS with wcs passives crossing keeps the top of the range above
10.2 GHz by only 0.5%, against the plan's 1% (the MIM corner raises the
coupling and gate caps); the bottom of the range was not run at the crossings,
because the tuning bench is the longest of all.

The detector misses at ff_hot with VDD 0.85 V: with its gate level from VDDD
1.32 V the followers leave saturation near the top of the 0.45 V range. The
case is kept as the own row detector_tracking_ff_low_vdd, open in signoff/pending.

Phase noise
-----------

The model bench (``python3 -m saddle_tank.openloop``) estimates phase noise at
1 MHz as Leeson's term for the tank and pair plus FM terms, each K squared
times the noise density from .noise over twice the offset squared. The
sensitivities come from the model's own transient of the core: 1.22 GHz/V on
the varactor voltage, -0.96 to -1.16 GHz/V on the gates' DC level and -12 to
36 MHz/V on the centre tap at DC (CI run of cc6294e). At 1 MHz the centre tap acts differently: the varactor
nodes follow the tank's common mode through the 3.5 pF coupling caps above the
45 kHz corner of their 0.9 Mohm bias, so VCT moves the frequency by about
1.0 GHz/V there. The 27 MHz/V used for the VCT term in the rail notes of the
previous revision was the DC figure, and the plan's VCT budget (20 nV/rtHz,
300 MHz/V) misses the same path.

Three attempts, each run with the model bench (runs: sim model at each
corner, or at tt where only tt is given; every figure is an estimate):

.. list-table::
   :header-rows: 1

   * - attempt
     - VCT noise at 1 MHz (nV/rtHz)
     - VBIAS noise (nV/rtHz)
     - terms at tt: Leeson / VCT / VBIAS (dBc/Hz)
     - total at tt / ss_cold / ff_hot (dBc/Hz)
   * - 1, as drawn (cells of the previous revision)
     - 124
     - 41
     - -106.0 / -81.0 / -89.6
     - -78.2 / -79.0 / -77.9
   * - 2, VREF filtered (0.55 Mohm, 4 pF, bypassed in standby) and the rail
       pair widened to 40 um / 0.5 um
     - 21
     - 41
     - -106.1 / -96.3 / -89.6
     - -86.2 at tt
   * - 3, also four replica fingers for VBIAS, their source gate filtered
       (5 Mohm, 4 pF); kept
     - 21
     - 11
     - -106.3 / -96.2 / -98.7
     - -91.2 / -91.4 / -90.4
   * - trial beyond 3, not kept: rail tail 80 uA with EN, 80 um pair, wider
       loads, integrator retuned
     - 12
     - 11
     - -106.1 / -101.2 / -98.7
     - -93.5 at tt

The trial was not kept: with four times the pair's transconductance the
standby loop needed about 40 pF of integrator, and the rail then reached VCT
2.46 us after the supply ramp at ss_cold, past the start-up row's 2 us; a
standby zero of its own (a second resistor to the standby cap) left 28 to 35
degrees of standby margin. A first VREF filter of 5 Mohm turned the rail
pair's gate leakage into a 10 mV offset, and a bypass of the replica's filter
loaded VBP and slowed the reference's start-up; both were dropped.

The specification's -98 dBc/Hz needs VCT and VBIAS each under about 8 nV/rtHz
at 1 MHz, with the Leeson term at -105 to -107 dBc/Hz. Within the 4 mW row the
rail's amplifier cannot reach that, and the replica's flicker noise falls
only with the square root of its current. The remedies lie in the tank: a
varactor arrangement whose capacitance does not follow the tank's common mode,
or a smaller tuning gain once the band selector exists. By hand: with the
svaricap well on the centre tap and the gates biased from VTUNE, only
Cv / (Cc + Cv), about 0.17, of the VCT noise would reach the varactor voltage,
and the VCT term would fall to about -111 dBc/Hz; the VBIAS term (-98 to
-100 dBc/Hz) would then still hold the total near -97 dBc/Hz. That change
redraws the core and reverses the tuning sign, and was not made. The row stands
open in signoff/pending with its best figures.

The describing function needs the drain swing: with the drain held at VCT
the loop gain never falls to one, and the class-B amplitude ends where the
drain trough nears triode. The small-signal loop gain at VBIAS is 1.2 at every
corner, so the sustaining amplitude is zero and class B grows from any
release amplitude; the release ratio of the plan has no finite value. At
ss_cold the idle pair at VBIAS grows by itself (an e-folding time of 1.5 ns in
the test-mode bench).

Revision 3: phase noise in the tank and the bias
------------------------------------------------

Terms before the change
~~~~~~~~~~~~~~~~~~~~~~~

The model bench now prints each term as its own figure (pn_leeson, pn_vct,
pn_vbias, pn_gate_r, pn_varactor_r, pn_flicker and the rest, pn_other). Each
device's paths to the frequency add in amplitude and different devices add in
power; per-side sources (each gate's and each varactor node's resistors, each
pair device) take their own side's share of K and both sides are counted;
VCT and VBIAS take the full K. The model also checks ngspice's rhigh noise
against 4kTR at each of the core's resistor geometries and corners (within
0.02%). Revision 2's cells, before any change (runs: sim model at each corner
on the model's commit 61cb37d; estimates):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - total, dBc/Hz
     - -94.1
     - -94.7
     - -93.0
   * - Leeson
     - -106.3
     - -106.9
     - -105.3
   * - VCT
     - -96.2
     - -97.4
     - -94.5
   * - VBIAS
     - -101.3
     - -101.0
     - -101.5
   * - gate resistors, both sides
     - -104.8
     - -103.4
     - -106.6
   * - varactor-node resistors, both sides
     - -110.3
     - -113.3
     - -107.0
   * - pair flicker, both sides
     - -114.5
     - -114.3
     - -114.7
   * - K varactor voltage / gates' DC, MHz/V
     - 1221 / -1060
     - 1201 / -1158
     - 1222 / -962
   * - K centre tap, DC / at 1 MHz, MHz/V
     - 13 / 1021
     - -12 / 1050
     - 36 / 977
   * - VCT / VBIAS at the gates / one gate resistor, nV/rtHz
     - 21.4 / 11.3 / 10.6
     - 18.2 / 10.6 / 11.4
     - 27.3 / 12.0 / 9.5

These totals are 2 to 3 dB better than the -91.2 / -91.4 / -90.4 dBc/Hz of
revision 2's CI run, with the same cells: that model added the whole VCT and
VBIAS terms in amplitude, as if one source fed both. Most of VCT's noise is the
rail's own (18.1 of 21.4 nV/rtHz at tt), and the devices that reach both VCT
and VBIAS change the total by 0.03 dB.

Core: varactor nodes and gate resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The varactor nodes sit on rhigh w = 1.5 um, l = 2 um to VSS (2.02 / 2.78 /
1.35 kohm at tt / ss_cold / ff_hot) and the gates on rhigh w = 1 um,
l = 2 um to VBIAS (3.12 / 4.29 / 2.08 kohm). The node's corner is 19.7 / 13.2 /
32.2 MHz, so VCT reaches the varactor voltage at 1 MHz with a ratio of 0.044 /
0.066 / 0.026, and VTUNE reaches it with at least 0.85 up to 10 GHz (runs:
char varactor_node.sp, at ss_cold and ff_hot by hand with that corner's
models). 3 kohm at the nodes put the corner at
8.6 MHz at ss_cold, under ten times the offset, and was not kept. At rest the
tank's differential resistance at mid tune fell from 360 to 334 ohm (7.3% more
loss; char varactor.sp at tt), against the plan's 4%: the gates' 3 kohm take
about 2% and a node corner of 10 MHz at ss_cold needs 2.5 kohm or less, which
takes at least 3.3%. The loss cost about 5% of class-B amplitude at tt and 10%
at ff_hot, where rhigh is lowest; VREF was raised 6% (0.41 V) to hold the
amplitude rows, which puts power at tt near 3.9 mW. The pair, gate blocks and
varactor groups are unchanged; mid tune rose 46 MHz and the tune range keeps
its 1% spare. The core was redrawn for the new resistors: DRC clean, LVS
matched, 108.4 by 92.8 um, the layout fault still caught.

Bias: VBIAS filter, port switches and power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VBIAS comes from a replica of pair fingers at 14 uA/um: one finger always on,
so that the filter is ready in standby, and four with EN, their sources 4/7
switched at the drain and 3/7 at the source so that their gate charges at the
enable edge cancel on VBP. The filter sits at the replica's common node,
160 kohm of rhigh and 40 pF (25 kHz); the old 8 kHz filter on the replica's
source gate is gone. The port to the core has four states: VSS until ENR (DR20:
at VBIAS the pair would start), floating with the held gates during a hold (so
that the hold current loads nothing), the raw replica from release for 28 / 48 /
77 ns at ff_hot / tt / ss_cold (DR21: the released gates' charge goes to the
replica, not the filter), then the filter. Two power-up timers on VDDD: ENR
(EN once the first timer has run, about 1.2 us at ss_cold) enables the gates,
the hold logic and the rail's feed-forward, so that VBIAS is ready before the
pair draws current (DR19); the second, later, ends the bypass of the VREF and
VBIAS filters (DR18). The rail's feed-forward fell from 2.2 to 1.4 mA at tt, under
the pair's DC current at VBIAS (1.8 / 1.95 / 2.2 mA at ss_cold / tt / ff_hot),
so that VCT holds while the pair sits at DC without oscillating; at 2.2 mA VCT
parked at 0.55 V in that state at ff_hot.

Standby, line by line at tt (scratch run of the startup bench's EN-low case):

.. list-table::
   :header-rows: 1

   * - always on
     - current
     - supply
   * - reference diode and mirror, start-up copy
     - 8.5 uA
     - VDDD
   * - VREF
     - 5.7 uA
     - VDDD
   * - VHOLD replica
     - 26.9 uA
     - VDDD
   * - VBIAS always-on finger (new)
     - 26.7 uA
     - VDDD
   * - rail error amplifier tail, feed-forward reference
     - 21.1 uA
     - VDDD
   * - rail bleed and mirror
     - 44.2 uA
     - VDD
   * - total
     - 0.146 mW
     -

The new finger's 32 uW was found by halving VREF's current (12 to 6 uA, rppd
lengthened) and the rail feed-forward's reference (4 to 2 uA). VREF's later 6%
rise lifts the rail bleed with VCT: 0.149 mW in the CI run of a0e9517, against
the row's 0.15.

VBIAS after a hold (bias_hold bench, its own row at most 1 mV from 20 ns after
release): 0.60 / 1.22 / 0.67 mV at tt / ss_cold / ff_hot (signoff sim
bias_hold on the cells of 538eb23). At ss_cold the raw replica sits 3 mV low
from the kick on VBP when the enable-switched fingers turn on, and recovers over
about 100 ns. Three trials, none kept:

.. list-table::
   :header-rows: 1

   * - trial
     - tt / ss_cold / ff_hot (mV)
   * - 17 drain-switched, 11 source-switched fingers (16 / 12 kept)
     - 0.90 / 0.49 / 2.26
   * - 15 / 13
     - 2.06 / 2.35 / 0.94
   * - source switches 40 or 56 um (48 um kept)
     - 0.59 / 1.20 / 0.66 and 0.60 / 1.23 / 0.69

The split moves the corners apart, and the finger's 2 um step is too coarse
to place it between them; the row stays open (signoff/pending).

Phase noise after the change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Model bench on the revision-3 cells (CI run of a0e9517; estimates):

.. list-table::
   :header-rows: 1

   * - term (dBc/Hz at 1 MHz)
     - budget
     - tt
     - ss_cold
     - ff_hot
   * - Leeson
     - -106
     - -106.5
     - -107.0
     - -105.4
   * - VCT
     - -114
     - -119.2
     - -115.3
     - -120.1
   * - VBIAS
     - -110
     - -114.9
     - -110.1
     - -114.7
   * - gate resistors, both sides
     - -109
     - -108.7
     - -107.3
     - -110.4
   * - varactor-node resistors, both sides
     - -110
     - -108.8
     - -108.5
     - -109.8
   * - pair flicker, both sides
     - -112
     - -114.6
     - -114.5
     - -114.8
   * - rest
     -
     - -158.6
     - -158.5
     - -152.2
   * - total
     - -101.7 (row -98)
     - -102.4
     - -101.6
     - -102.4
   * - K varactor voltage, MHz/V
     -
     - 1254
     - 1209
     - 1258
   * - K gates' DC, MHz/V
     -
     - -1061
     - -1154
     - -976
   * - K centre tap at 1 MHz, MHz/V
     - at most 100
     - 71
     - 131
     - 50
   * - loaded Q
     -
     - 6.91
     - 7.06
     - 6.80

The total meets the specification's -98 at every corner with 3.6 dB or more
to spare, close to the plan's -101.7. Three lines miss their own budget line
by up to 1.5 dB: the resistors' (the tank-loss limit bounds them, "Core"
above) and Leeson at ff_hot, where the tank loss is highest; VBIAS and VCT are
inside theirs by 0.1 to 6 dB.

The steps on the way, each with the model bench at the three corners:

.. list-table::
   :header-rows: 1

   * - step
     - total at tt / ss_cold / ff_hot (dBc/Hz)
     - largest term
   * - revision 2's cells (model of 61cb37d)
     - -94.1 / -94.7 / -93.0
     - VCT, -96.2 at tt
   * - varactor nodes and gates on rhigh w = 1 um, l = 2 um (about 3 kohm), a
       probe on a scratch copy
     - -98.7 / -98.4 / -98.9
     - VBIAS, -101.6 at tt
   * - varactor nodes on 2 kohm, gates on 3 kohm, VBIAS filtered (cells of
       7d8c9bf)
     - -102.2 / -101.5 / -102.1
     - Leeson, -106.0 at tt
   * - VREF 6% up, port cap 0.3 pF, rail zero 27 MHz (CI run of a0e9517)
     - -102.4 / -101.6 / -102.4
     - Leeson

The stretch row's -104 dBc/Hz is missed by about 2 dB: what is left is the
tank's own Leeson term (-105 to -106.5), the two resistor lines (-107 to
-111) and VBIAS at ss_cold. A lower K, by a smaller pair capacitance seen at
the tank, would ease every FM line at once; it was not tried here.

Sensitivities (sensitivity bench, a +30 mV step on VCT and a +10 mV step on
the gates' level 40 ns after EN, each judged against a run without it;
CI run of a0e9517), MHz/V:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - VCT, fast (10 to 20 ns after)
     - -169
     - -401
     - 3
   * - VCT, settled (50 to 60 ns after), row at most 100
     - 56
     - 24
     - 79
   * - gates' level, fast
     - -1058
     - -1006
     - -941
   * - gates' level, settled
     - -1097
     - -1137
     - -945

The settled VCT figure is what the common-mode path leaves once the varactor
nodes have followed: the pair's drain junction capacitance alone moves the
frequency by about +135 MHz/V at rest at ff_hot, and the 6% higher VCT lowers
it. The fast figure is the varactor nodes still following the step within
their corner. The gate figure is the pair's gate capacitance near threshold
(DR17), unchanged by this work: the plan's lower K by pair width or gate
coupling was not tried, since the amplitude rows have almost no margin left.

Rail in revision 3
~~~~~~~~~~~~~~~~~~

The "Rail" section above is revision 2's rail. In revision 3 the feed-forward is
26 uA (1.3 mA through the pass device at tt, from 44 uA and 2.2 mA), enabled by
ENR, and the integrator cap is 20.5 um square (0.4 pF), which moves the zero
from about 18 to 26 MHz (both set with VREF's rework, "VREF against VDDD,
process and temperature" below). With the varactor nodes on 2 kohm the frequency follows
VCT's own movement high-passed at about 8 ns (about 1.6 / 1.7 / 0.7 MHz per mV
at tt / ss_cold / ff_hot, from repeated one-point tuning runs). The attempts
below were judged against the tuning bench of that time, which stepped VDD
40 ns after EN and read 32 to 40 against 62 to 70 ns: its figure measured VCT
and the gates' bias recovering after EN, not pushing ("Pushing in settled
class B" below). Attempts (one-point tuning runs at VTUNE 0.45 V unless named;
run folders of the rail work, cells of 6342d45 with one change each):

.. list-table::
   :header-rows: 1

   * - attempt
     - pushing (MHz/V)
     - rail margin tt / ss_cold / ff_hot (deg)
     - kept
   * - revision 3 cells as merged, zero at 18 MHz
     - tt 231, ss_cold 158, ff_hot 140 (VTUNE 0.1 and 0.8 V)
     - 57.4 / 50.5 / 59.1
     -
   * - mirror 1:25, zero at 27 MHz
     - ff_hot 95, ss_cold 201
     - 53.5 / 48.3 / 49.4
     - no
   * - shunt on VCT, cut off by the amplifier's output, feed-forward 29% up
     - not run: VCT stayed at 0.398 V at ff_hot in the startup bench
       (7979 ns) and had late excursions at tt (6169 ns)
     -
     - no
   * - integrator zero 18 to 27 MHz alone
     - tt 140 (three points), ss_cold 161 and 188 (VTUNE 0.1 and 0.45 V),
       ff_hot -17 and -11
     - 50.6 / 46.6 / 45.6
     - yes

On a rail-only bench with the measured load, not kept: 21% more feed-forward
(VCT parks at 0.436 V at ff_hot with the pair at DC), pass device 0.2 or
0.26 um long (margin 32 and 24 degrees), 800 um wide (43.4 degrees at ff_hot),
25 pF more decoupling with a quarter more integrator resistance (145 MHz/V at
ss_cold, but 42.3 degrees). With VREF 6% up the margin at ff_hot is
45.0 degrees (CI run of a0e9517), just inside the 45 of the row: the zero cannot move
further without a pole moved first. The slow recovery after EN is the design
review's DR25.

Pushing in settled class B
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tuning bench runs each tune point twice, with VDD held at 0.85 V and at
0.95 V from the start, and reads both 52 to 60 ns after EN, the top bench's
steady window; it prints each point's frequency drift between the halves of the
window. The specification's rows still give as their reason that the bench
steps VDD; it holds each end instead, over the same range.

Pushing read in the same window of two held runs, against the window's start
after EN (runs: a copy of the tuning deck at one tune point, 150 ns, cells of
c302d1c), MHz/V:

.. list-table::
   :header-rows: 1

   * - corner, VTUNE
     - 32 ns
     - 42 ns
     - 52 ns
     - 62 ns
     - 142 ns
   * - tt, 0.45 V
     - 21.7
     - 20.0
     - 20.8
     - 21.2
     - 21.1
   * - ss_cold, 0.45 V
     - 25.2
     - 17.4
     - 15.5
     - 15.3
     - 15.8
   * - ss_cold, 0.8 V
     - 23.5
     - 18.0
     - 17.5
     - 17.2
     - 17.7
   * - ff_hot, 0.45 V
     - 57.7
     - 57.4
     - 61.2
     - 60.1
     - 60.3
   * - ff_hot, 0.8 V
     - 78.0
     - 76.0
     - 79.5
     - 79.2
     - 79.2

From 52 ns on the reading is within 1 MHz/V of its settled value. The old
reading is mostly the recovery: the 0.85 V run alone, 32 to 40 against 62 to
70 ns with no step at all, reads 106 MHz/V at tt and 158 at ss_cold (VTUNE
0.45 V) and -50 at ff_hot (VTUNE 0.8 V). A step in settled class B is no
shorter: VDD stepped from 0.85 to 0.95 V at 70 ns, against the 0.85 V run,
reads 31.5 MHz/V at ss_cold 22 to 30 ns after the step and 17.0 MHz/V 72 to
80 ns after it, against 15.8 held (VTUNE 0.45 V), as VCT settles for tens of ns
after a supply step.

The tuning bench at the three corners (CI run of c302d1c; in brackets the 62 to
70 ns window of hand runs of the same deck to 70 ns), MHz/V:

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - tt
     - ss_cold
     - ff_hot
   * - 0.1
     - 18.9 (19.2)
     - 14.5 (14.3)
     - 45.1 (44.1)
   * - 0.45
     - 20.8 (21.2)
     - 15.5 (15.3)
     - 61.2 (60.1)
   * - 0.8
     - 24.6 (24.8)
     - 17.5 (17.2)
     - 79.5 (79.2)
   * - largest drift in the window (MHz)
     - -0.08 (-0.23)
     - +1.50 (+0.61)
     - -1.09 (+0.47)

The row's 150 MHz/V holds at every corner; the stretch row's 75 MHz/V is missed
at ff_hot at the top of the tune range. The tune range and the amplitudes in
the later window move by at most 2.4 MHz and 0.8%.

VREF against VDDD, process and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The class-B amplitude follows VCT, which the rail holds at VREF, and the VCT it
needs hardly depends on process but rises steeply when hot. With VREF forced
from a source on the whole circuit (extracted core), VDD 0.85 V, VDDD 1.08 V
and VTUNE 0.1 V, read 80 to 100 ns after EN as the lower tank node's largest
excursion above its mean (runs: char vref_need.sp with EXTRACTED=1 at each
corner, cells of 2d332cf):

.. list-table::
   :header-rows: 1

   * - corner
     - amplitude at VREF 0.40 V (V)
     - at VREF 0.44 V (V)
     - VREF for 0.25 V (V)
   * - tt, 27 C
     - 0.271
     - 0.315
     - 0.380
   * - tt, 85 C
     - 0.227
     - 0.274
     - 0.420
   * - ff, bcs, 85 C
     - 0.221
     - 0.268
     - 0.425
   * - ss, wcs, 85 C
     - 0.241
     - 0.285
     - 0.408
   * - ff, bcs, -20 C
     - 0.281
     - 0.324
     - 0.371
   * - ss, wcs, -20 C
     - 0.295
     - 0.338
     - 0.358

VREF is the rail's only reference, so it must not follow VDDD, and each
millivolt of its spread over process and temperature moves the amplitude by
about 1.1 mV. It used to be one and a half units of the reference current in a
like rppd, so it copied the unit's spread: 5% over VDDD 1.08 to 1.32 V (the
unit's NMOS and its PMOS mirrors saw VDDD across them), 4.6% low at ff and only
3% higher at 85 C than at 27 C. At ff, 85 C and VDDD 1.08 V it gave 0.393 V and
an amplitude of 0.216 V. VREF now has a V-to-I of its own (cells/bias.spice).
The reference's PMOS level rb less the VGS of an NMOS 0.5 um long (xq1), whose
process shift is close to the PMOS's, drives a current through rppd and rsil,
and a 1:6 mirror of it into rppd gives VREF. The rsil, a fifth of that
resistance, has a positive temperature coefficient and takes back part of the
rise when hot. Self-cascodes (a wide upper device on the same gate) hold the
drain voltage of the unit's NMOS, of the mirror that feeds rb and of the VREF
mirrors, so that none follows VDDD. The branch draws 0.9 uA and VREF 5.2 uA,
against 6 uA before. VREF of the bias block alone (runs: char
reference.sp at each corner with VDDD 1.2 V, cells of 2d13ea8 and of 2d332cf;
the VDDD column is the change from 1.08 to 1.32 V at tt):

.. list-table::
   :header-rows: 1

   * - VREF (V)
     - tt 27 C
     - tt 85 C
     - tt -20 C
     - ff 85 C
     - ff -20 C
     - ss 85 C
     - ss -20 C
     - VDDD
   * - cells of 2d13ea8
     - 0.411
     - 0.423
     - 0.395
     - 0.404
     - 0.377
     - 0.434
     - 0.404
     - +5.2%
   * - cells of 2d332cf
     - 0.415
     - 0.440
     - 0.386
     - 0.438
     - 0.386
     - 0.430
     - 0.375
     - +0.9%

VCT at tt, 27 C is 1% higher than before, which the power row holds (3.91 mW;
standby 0.148 mW; CI run of 73dad1a). The self-cascodes moved the unit's current a little at
the corners, which lowers VBIAS by 3.9 mV at ff, 85 C (same runs). VBIAS itself
now falls 3.8 mV from VDDD 1.08 to 1.32 V at tt (6.8 mV at ss, -20 C), as the
replica's drain switches, driven from VDDD, drop less; the unit's own rise with
VDDD used to hide this. At ff, 85 C the class-B amplitude now moves from 0.257 to
0.264 V between VDDD 1.08 and 1.32 V, against 0.216 to 0.250 V before (class_b
bench below).

Two further changes keep other rows. The new branch only conducts near the end
of the VDDD ramp, and VREF's 4 pF filter cap, bypassed onto VREF's rppd at
power-up, charged with R4 C of 0.3 to 0.4 us, so the startup row read 2256 ns
at ss_cold. The filter is now 1.1 Mohm and 2 pF (the same 70 kHz), and startup
reads 1750 / 1702 ns at ss_cold with EN low / high (CI run of 73dad1a). The
higher VCT at ff_hot also draws more of the class-B current through the rail's loop and took
the class-B margin to 44.2 degrees. A slower integrator alone (cap 20 to
20.5 um square, zero about 26 MHz) gave 50.7 / 46.8 / 45.9 degrees at tt /
ss_cold / ff_hot (signoff sim rail), but the tuning bench's pushing figure at
tt, which then read VCT's recovery after EN, rose from 135 to 150 MHz/V at VTUNE
0.45 V (hand runs of the tuning deck at that one tune point). With 7% less
feed-forward as well (28 to 26 uA, 1.3 mA through the pass device at tt) the
same runs read 142.5 MHz/V. In the CI run of 73dad1a, with the whole-circuit
benches at 2 ps steps, the margins are 50.0 / 46.0 / 45.4 degrees at tt /
ss_cold / ff_hot, that figure 141.8 MHz/V at tt and settling 28.9 ns at ff_hot
against 30. The VREF branch's own noise raises the model's VCT term at
tt from -119.2 to -117.8 dBc/Hz (-115.4 and -119.8 at ss_cold and ff_hot); the
total is -102.4 / -101.5 / -102.7 dBc/Hz, as before within 0.3 dB.

The lowest class-B amplitude at 85 C with VDDD 1.08 V, the own row
amplitude_low_hot_low_vddd, and the same bench at the crossings (signoff sim
class_b at each case, VTUNE 0.1 V, cells of 2d332cf):

.. list-table::
   :header-rows: 1

   * - case, VDD 0.85 V unless given
     - VDDD (V)
     - VTUNE (V)
     - VCT (V)
     - class B (V)
     - cells of 2d13ea8 (V)
   * - ff, bcs, 85 C
     - 1.08
     - 0.1
     - 0.433
     - 0.257
     - 0.216
   * - tt, 85 C
     - 1.08
     - 0.1
     - 0.435
     - 0.266
     - 0.239
   * - ss, wcs, 85 C
     - 1.08
     - 0.1
     - 0.424
     - 0.266
     -
   * - ff, bcs, -20 C
     - 1.08
     - 0.1
     - 0.382
     - 0.260
     -
   * - ss, wcs, -20 C
     - 1.08
     - 0.1
     - 0.370
     - 0.263
     -
   * - ff, bcs, 85 C
     - 1.32
     - 0.1
     - 0.438
     - 0.264
     - 0.250
   * - tt, 27 C
     - 1.2
     - 0.1
     - 0.413
     - 0.278
     -
   * - ff, bcs, 85 C
     - 1.08
     - 0.45 / 0.8
     - 0.433
     - 0.289 / 0.311
     -
   * - ss, wcs, -20 C, VDD 0.95 V
     - 1.32
     - 0.8
     - 0.374
     - 0.297
     -

The bench on the cells of 2d13ea8 (a copy of the project with that commit's
bias and rail cells) fails the row at both of its corners, 0.216 V at ff and
0.239 V at tt. The bottom of the tune range is the lowest, and the highest
class-B amplitude found is 0.297 V. ``make crossings`` now holds the class_b
bench and a corner at ff, 85 C, VDD 0.85 V and VDDD 1.08 V; it was not run
again as a whole on these cells, only the cases above.

Test mode
---------

The testmode bench runs two copies of the whole circuit in one transient of
123 ns: one part with bench levels for a 0.2 to 0.4 V window, one with 0.4 to
0.5 V. Icarus runs once per ngspice process, so the two parts share one
d_cosim instance with a sequencer each (benches/testmode_cosim.sv), in place of
the two transients of the plan. Each part starts with EN high from its
operating point; TEST_EN rises at 5 ns and the 1 mV disturbance is given at
the THOLD edge. The expected bits follow from the tank amplitude measured in
each sampling phase, and a level within 15% of it stops the run. A first
version raised EN 30 ns before THOLD: with the pair idle the feed-forward had
no load, VCT ran up to 0.8 V at tt and the ss_cold amplitude was still a third
low at the decisions.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - pair biased at VBIAS 0.45 V died after release
     - tail-less pair near threshold is bistable (see DR3 above)
     - replica sized for class AB just above onset (VBIAS 0.77 V at tt)
   * - VBIAS followed VDD by 0.33 V/V
     - reference mirror on VDD ran in triode at 0.85 V
     - reference and replica moved to VDDD (bias block has a VDDD port,
       added to the architecture's list)
   * - VBIAS settled in 20 ns after enable
     - 1 pF decap on VBIAS
     - 96 fF decap (8 um square), start-up 6.7 ns at tt
   * - VBIAS moved 0.80 to 0.69 V for a 0.5 to 1 um replica
     - narrow-width effect: the replica is far narrower than the pair finger
     - replica width fixed at 0.6 um and its current set with it; the pair
       and replica must be drawn with equal finger width (named for layout)
   * - mid tune at 9.88 GHz with five equal svaricap groups
     - pair and wiring capacitance above the budget
     - fifth group trimmed to Nx = 8, mid tune 10.07 GHz
   * - tune point 0.1 V died at lower VBIAS
     - lowest tank resistance (256 ohm) at the low end
     - VBIAS kept at 0.77 V; amplitude and power left pending (DR3)
   * - post-processing gave a frequency for a dying ring
     - frequency read without checking the envelope
     - each tuning window now needs a steady envelope (post, STEADY 0.8)
   * - first buffer cut rested 0.33 V at ss_cold
     - follower gate bias saturated under VDDD
     - gate bias one replica VGS above VDD/2 from VDDD (second review, case 3)
   * - comparator made 7 wrong decisions at ss_cold
     - first cut: reset phase starts inside the high phase and the StrongARM
       is slow at 1.08 V
     - open, comparator_decisions at ss_cold pending
   * - whole-circuit operating point failed
     - comparator nodes with no DC path, delay chains (simulator notes)
     - .ic and nodesets at the comparator's idle state in the benches
   * - top and tuning benches stopped at t = 0 at ff_hot
     - kit svaricap substrate diode above 55 C (simulator notes)
     - diode instances held at 27 C in the benches

Revision 2:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - ring at VTUNE 0.1 V decayed after release (60 um pair, VBIAS 0.55 V)
     - class B below the sustaining edge at the lowest tank resistance
     - 80 um pair, replica at 14 uA/um of finger
   * - held gates reached VHOLD only 5 to 10 ns after EN, the disturbance
       decayed first
     - 8 um hold switches slew the 0.75 pF gate nodes in saturation
     - 32 um switches, 250 ohm at ss_cold; gates ready in 1.3 to 2.6 ns
   * - VCT 0.33 to 0.43 V over corners and load (first rail cut)
     - one-stage loop with a DC gain near 2 against the pair's 110 ohm
     - error amplifier output made an integrator with a zero (PI)
   * - standby phase margin 25 degrees
     - with only the bleed as load the VCT and mirror poles fall to a few
       hundred kHz and a few MHz, near the PI zero
     - 5.8 pF more on the integrator in standby, switched by EN
   * - VCT rose to 0.42 to 0.54 V during hold and recovered in 50 ns
     - feed-forward above the load: the loop can only add current
     - feed-forward from the reference's VBP at about 85% of the least
       class-B current; the extra hold feed-forward removed
   * - 200 MHz/V of apparent pushing
     - VCT still recovering from the hold in the tuning windows (zero at
       2.5 MHz, weak-inversion input pair slewing the integrator)
     - strong-inversion input pair, zero near 18 MHz; pushing 68 to 98 MHz/V
   * - 64 nV/rtHz at VCT from the reference
     - reference start-up sink too strong, start-up device half on
     - weak sink lengthened to 60 um, start-up fully off
   * - VCT 2.2 to 2.8 us after the supply ramp
     - RC filters in series in the reference and rail bias
     - rail bias filters removed, VREF cap halved; 0.95 to 1.38 us
   * - drawn core 4% low at the top of the tune range
     - 22 fF per tank node, 19 fF per gate and 27 fF per varactor node drawn,
       against 10, 3 and 0 fF estimated
     - varactor cut from 7.3 to 6.6 groups on the extracted core
   * - own extraction refused by signoff's pex
     - Magic counts the svaricap's and rhigh's own capacitance as wiring
     - stands open as a tool row; whole circuit simulates the own extraction
   * - the two caps' Metal5 bottom plates 0.4 um apart over 19.6 um (M5.f
       0.6 um), passed by the kit's deck and the own check
     - KLayout's check of metal against its wide part drops edges on the wide
       part, so two wide lines were never paired
     - own check adds the wide part's space check; dc block 0.3 um lower
   * - amplitude bench not steady by 36 ns in 5 of 10 mismatch samples
     - VCT still settling
     - bench runs 48 ns, window 40 to 48 ns
   * - detector with a 0.5 pF hold read 0.44 to 0.52 of the amplitude
     - hold settles with C UT / I, about 1 ns, against 1.4 ns steps
     - 250 fF hold and 5 ns steps
   * - detector reading curved, 5.6 to 7.3% nominal error
     - equal sinks
     - DET sink 6/7 of the replica's, 2.1 to 4.0%
   * - class-A buffer gave 0.23 to 0.27 V of LO swing within 0.72 mA
     - slewing 44 fF per side
     - sinks AC-coupled to the opposite follower gate (class AB), 0.41 to
       0.59 mA
   * - comparator 7 wrong decisions at ss_cold; whole-circuit operating
       point needed 40 nodesets on it
     - reset phase inside the high phase, slow StrongARM at 1.08 V; floating
       plates, mid level and latch with the clock stopped
     - clock-stop detector holding the front end in reset and clearing the
       latch, body-tied PMOS bottom-plate switches, preamplifier, StrongARM
       resetting while CLK is low; 0 errors at every corner and 10 samples
   * - detector error 15.7% at ff, 85 C, VDD 0.85 V (crossing run)
     - followers out of saturation at the top of the 0.45 V range
     - open, own row detector_tracking_ff_low_vdd in signoff/pending
   * - phase-noise estimate -78 dBc/Hz against -98 (model bench)
     - VCT and VBIAS noise reach the frequency at about 1 GHz/V at 1 MHz:
       the varactor nodes follow the tank's common mode through their
       coupling caps, and the gate bias moves the class-B amplitude
     - VREF filtered, rail pair widened, four replica fingers with a filtered
       source gate: -90.4 to -91.4 dBc/Hz; open ("Phase noise")
   * - VREF 10 mV low with a 5 Mohm reference filter
     - gate leakage of the wide rail pair through the filter resistor
     - 0.55 Mohm and 4 pF
   * - class-B amplitude about 3% low at every corner after the rail pair was
       widened (amplitude_low 0.249 V at ss_cold)
     - the narrow pair had rectified the 2f0 ripple on VCT into about 10 mV of
       offset, which the amplitudes had been set with
     - VREF trimmed up 2.7% (rppd 63.5 to 65.2 um): 0.258 V at ss_cold
   * - rail at VCT only 2.46 us after the supply ramp at ss_cold (trial rail
       with 80 uA of tail)
     - 40 pF of integrator for the standby loop, and a bypass of the replica's
       filter that loaded VBP
     - trial not kept; the replica's filter has no bypass
   * - test-mode amplitude at ss_cold a third low at the decisions
     - EN raised 30 ns before THOLD: with the pair idle the feed-forward had no
       load and VCT ran up to 0.8 V
     - bench starts with EN settled; datasheet asks for normal start-up first
   * - second transient of the testmode bench read no sequencer
     - Icarus runs once per ngspice process
     - both parts in one transient, one d_cosim instance with two sequencers
   * - sequencer routing took 11 passes to clear a short (105 um die)
     - pins on the outer power ring's via stacks
     - 115 um die, 22.5 um round the core; routed in one pass

Revision 3:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - phase-noise model 2 to 3 dB pessimistic
     - the whole VCT and VBIAS terms added in amplitude, though most of VCT's
       noise is the rail's own
     - each device's paths in amplitude, devices in power
   * - 3 kohm varactor-node resistors: node corner 8.6 MHz at ss_cold
     - rhigh 40% above typical at wcs and -20 C
     - 2 kohm (w = 1.5 um): 13.2 MHz at ss_cold
   * - amplitude_low 0.226 V at ff_hot with the quieter core and bias
     - 7.3% more tank loss at tt and more at ff_hot, where rhigh is lowest
     - VREF 6% up (0.41 V): 0.253 V at ff_hot, power 3.91 mW at tt
   * - 1 pF gate blocks with a varactor group cut (trial)
     - settling 30.3 ns at tt, power 3.99 mW, amplitude_low still 0.245 V at
       ss_cold
     - not kept
   * - first sensitivity bench read -33 MHz/V at ss_cold
     - start-up drift in the windows
     - each step judged against a run without it
   * - always-on replica finger 0.8 mV above its class-B value
     - no switch drops in its source path
     - dummy switches held on, so every finger runs at one drop
   * - raw replica on the VSS-held port at EN pulled it to 0.04 V and VBIAS
       stayed 2 to 4 mV low for microseconds
     - the replica dumped into the port and kicked VBP
     - the port floats with the held gates; the raw replica joins at release
   * - raw switch on for 0.5 ns before HOLDB fell, raw pulled to 0.1 V
     - gated by HOLDB, which lags the hold inputs
     - gated by the HOLD and THOLD inputs
   * - enable-switched sources kicked VBP by 0.9 mV for microseconds
     - their gate charge through the self-biased reference
     - 4/7 drain-switched, 3/7 source-switched; a 5 pF cap on VBP, tried
       first, slowed the reference's start-up
   * - at ss_cold a 2 pF floating port held the gates 20 mV under VHOLD and
       the pair settled in 51 ns
     - the port charges through the gate resistors during the hold
     - 0.6 pF, then 0.3 pF with the 3 kohm gate resistors (hold ready 3.3 to
       2.9 ns at ss_cold)
   * - raw-to-filter hand-over spiked 10 to 35 mV
     - unequal edges of the transmission gate's halves
     - each PMOS half's gate through a pass gate as slow as the inverter to
       the NMOS half; a spike of about 0.3 ns remains (printed by bias_hold)
   * - startup 3.1 us at ss_cold with EN high
     - ENR came from the slow filter timer
     - a fast timer of its own for ENR
   * - VCT 0.82 V at ss_cold while the filter was still bypassed after ENR
     - the gates saw the lagging filter node
     - raw replica on the port also while the filter is bypassed; bypass
       switches 4 um
   * - operating point failed at ss_cold with EN high
     - gmin and source stepping through the power-up timers
     - startup and powerup take their final values from the settled end of
       the transient, with a flatness check
   * - VREF 3% low after halving its current
     - rppd's end resistance: doubling the length does not double it
     - 134.2 um, then 142.5 um for the 6% rise
   * - VBIAS noise 6.2 nV/rtHz at ss_cold
     - 8 um filter switch, its NMOS half nearly off there
     - 24 um halves: 3.8 nV/rtHz
   * - raw-to-filter hand-over 19 ns after release at ff_hot
     - raw-feed timer too short at bcs passives
     - timer 1.5 times longer
   * - standby 0.156 mW with the always-on finger
     - 32 uW more on VDDD
     - VREF 12 to 6 uA, feed-forward reference 4 to 2 uA: 0.146 mW
   * - bias_hold 1.2 mV at ss_cold (own row, open)
     - the raw replica sits 3 mV low from the enable kick on VBP and recovers
       over about 100 ns
     - three trials of the switched split and switch size (Bias notes); open
   * - pushing 231 / 158 / 140 MHz/V on the revision-3 cells
     - the frequency now follows VCT's movement after the enable step and the
       VDD step, which the old 0.9 Mohm varactor bias hid
     - integrator zero 18 to 27 MHz, kept
   * - shunt on VCT cut off by the amplifier's output (trial)
     - it stays on in the DC state of the startup bench
     - not kept
   * - longer pass device against the VDD step (trial)
     - lowers the mirror pole: 24 to 32 degrees
     - not kept
   * - CI at 210 CPU minutes, over the 200 of the plan
     - two model faults (three model runs each) and the sensitivity bench
     - the reference filter fault, no longer aimed at a dominant term, retired

After revision 3 (VREF against VDDD, process and temperature):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - class B 0.216 V at ff, 85 C, VDDD 1.08 V, VTUNE 0.1 V (0.239 V at tt,
       85 C), read with VCT settled
     - VREF followed VDDD (5% over its range) and ran 4.6% low at ff; no
       corner or bench paired 85 C with VDDD 1.08 V, and the tuning bench's
       amplitude window sits in VCT's recovery
     - VREF from its own V-to-I with self-cascodes; class_b bench and own row
       amplitude_low_hot_low_vddd at tt and ff_hot
   * - VREF made independent of VDDD alone (trial, from the forced-VREF runs)
     - VREF at ff, 85 C stays near 0.404 V, the amplitude needs 0.425 V
     - not kept
   * - VREF branch with an NMOS of 8 um / 0.6 um (trial): 0.250 V at ff,
       -20 C and 0.252 V at ff, 85 C
     - the NMOS's process shift short of the PMOS level's
     - 0.5 um
   * - then 0.250 V at ff, -20 C against 0.269 V at ff, 85 C, and the rail's
       margin 44.2 degrees at ff_hot
     - VREF rose 9% from 27 to 85 C, more than the amplitude needs
     - a fifth of the branch's resistor in rsil
   * - startup 1960 ns at tt and 2256 ns at ss_cold
     - the branch conducts only near the end of the VDDD ramp, and R4 at 4 uA
       charged the 4 pF filter cap, bypassed onto it at power-up, with 0.44 us
     - 5.2 uA into R4, filter 1.1 Mohm and 2 pF: 1707 / 1758 ns at ss_cold
   * - reference filter drawn as 2.2 Mohm for 1.1
     - rhigh's l is one segment; the body is (b + 1) times l
     - l = 92 um with b = 3
   * - rail margin 44.2 degrees at ff_hot with the new VCT
     - VCT 0.44 V draws more of the class-B current through the loop
     - integrator cap 20.5 um and 7% less feed-forward: 45.4 degrees, the
       slower loop alone read 150 MHz/V of pushing at tt
   * - model bench failed at ss_cold in CI: a 'coupling' row not a number
     - ngspice's gmin-stepping note, unbuffered on stderr, landed inside an
       echo line still in stdout's buffer
     - the model keeps stderr in a file of its own and scans both for errors
   * - testmode's operating point failed at ss_cold in CI (gmin and source
       stepping, trouble at a svaricap well diode)
     - the two-part whole circuit sits at the edge of convergence there; the
       bias and rail of 2d13ea8 fail the same deck too (hand run)
     - rshunt of 1 Tohm in the testmode deck
   * - CI at 229 CPU minutes with the class_b bench
     - every whole-circuit bench at 1 ps steps
     - tuning, sensitivity, top, amplitude and class_b at 2 ps
   * - pushing 191 MHz/V at ss_cold (CI run of 73dad1a)
     - the tuning bench stepped VDD 40 ns after EN and read 32 to 40 against
       62 to 70 ns, while VCT and the gates' bias still recovered from EN
     - each supply end held for the whole run, both read 52 to 60 ns after
       EN: 17.5 MHz/V at ss_cold
   * - CI at 207 CPU minutes with the held tuning bench
     - six 60 ns tuning runs a corner in place of three of 70 ns
     - VBIAS filter bypass fault aimed at the vbias_noise row in place of
       the model: 174 CPU minutes
