# saddle_tank

saddle_tank is a 10 GHz class-B cross-coupled LC VCO hard macro on IHP SG13G2, the local oscillator of an X-band transceiver. A tail-less NMOS cross-coupled pair drives a 0.5 nH differential inductor (a lumped model, outside the drawn core) whose centre tap sits on a regulated rail, VCT, about 0.41 V. The class-B amplitude is the supply-limited swing that VCT sets, and VDD reaches the tank only through the rail. PMOS switches hold the pair's gates at a replica hold level for start-up, then release them to a replica bias near threshold. Tuning is by sg13_hv_svaricap groups AC-coupled to the tank and biased from the ground-referred VTUNE pin. A source-follower buffer drives the divider; a peak detector and a switched-capacitor StrongARM comparator let production test read the amplitude.

Every analog block is transistors; the core is drawn (layout/core.py), and the whole-circuit benches simulate its extracted netlist. The test sequencer is SystemVerilog (rtl/sequencer.sv), placed and routed with the kit's stock OpenROAD flow (flow/), and acts in the test-mode bench through Icarus. An open-loop model of the core (saddle_tank/openloop/) predicts amplitude, loaded Q, start-up margin and an estimate of phase noise from ngspice runs at each corner. The datasheet is doc/datasheet.rst.

## Block diagram

```
 VDD --> rail (1:50 PMOS mirror, PI error amp on VDDD, feed-forward, 100 pF) --> VCT
           ^ VREF, VBP, ENR                                                         |
           |                                     inductor (0.5 nH, Q 12, centre tap on VCT)
           |                                            TANKP        TANKN
           |                                              |            |
 VTUNE ----------------------------------------> core: pair, svaricaps, coupling, gate RC, hold switches (drawn)
           |                                              ^     ^     ^
           |                                        VBIAS |     | VHOLD | HOLDB
 EN, HOLD, THOLD --> bias (reference, replicas, VBIAS filter, power-up timers, hold logic on VDDD) --> VBN
                                                          |            |
                                                          +--> buffer (AC-coupled followers) --> OUTP, OUTN (30 fF each)
                                                          |            |
                                                          +--> detector (AC-coupled) --> DET, REP --> comparator (SC front end, VDDD) --> CMP
                                                                          TEST_CLK, SEL, REF_LO, REF_HI, REF_COM --^
```

## Pins of the top cell (cells/saddle_tank.spice)

| pin | type | range | function |
|---|---|---|---|
| VDD | supply | 0.85 to 0.95 V | analog supply: rail input, buffer and detector drains |
| VDDD | supply | 1.08 to 1.32 V | reference, rail amplifier, comparator, buffer and detector gate bias |
| VSS | ground | | |
| EN | input, VDDD level | | high enables the pair's bias, buffer and detector; low is standby with the reference and rail running |
| HOLD | input, VDDD level | | high holds the gates at VHOLD; falling edge releases to class B; at most 1 us |
| VTUNE | analog input | 0.1 to 0.8 V | tune, ground-referred |
| OUTP, OUTN | analog output | | LO to the divider, 30 fF per side |
| TEST_CLK | input, VDDD level | 100 MHz | comparator and sequencer clock in test mode |
| THOLD, SEL | inputs, VDDD level | | from the sequencer: test hold, reference select |
| CMP | output, VDDD level | | comparator decision, to the sequencer |
| REF_LO, REF_HI, REF_COM | analog inputs | 0.3 to 0.9 V | bench levels for the amplitude test |

The sequencer (rtl/sequencer.sv, ports test_clk, test_en, cmp, thold, sel, pass_lo, pass_hi, done) is placed beside the analog top cell and gives the macro its pins TEST_EN, PASS_LO, PASS_HI and DONE (doc/datasheet.rst).

Ports beside the architecture's lists: the bias block has VDDD (its reference and replicas run from VDDD so that VBIAS does not follow VDD) and VBP, the reference's PMOS mirror gate, which the rail takes as its bias so that its feed-forward follows the reference, and ENR, EN once the power-up timer has run, which the rail takes as its EN so that its feed-forward waits for VBIAS; the detector has VDDD for its gate level.

## Results

Figures from the CI run of 0e8f94c (`.ci/run` on a clean clone with an empty HOME, 2026-12-26; `signoff run signoff/saddle_tank.toml`, table in build/signoff/saddle_tank/spec/table.md). The core in every whole-circuit and core bench is the drawn core's own extracted netlist (build/extracted/core.spice, devices as drawn and Magic's wiring capacitance); signoff's report calls it the schematic because its own pex refuses that netlist (signoff/pending). The other blocks are schematic. Phase noise, loaded Q and start-up margin come from the model and are estimates. The limits are the specification's; rows marked "own" are the project's own.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical | LO swing, V diff peak | >= 0.3 | 0.470 | | | met |
| function_corners | LO swing, V diff peak | >= 0.3 | 0.470 | 0.378 | 0.495 | met |
| settling | ns from EN, within 10%, first enable, no mismatch | <= 30 | 16.3 | 16.7 | 28.9 | met |
| amplitude_low | V single-ended | >= 0.25 | 0.276 | 0.264 | 0.262 | met |
| amplitude_high | V single-ended | <= 0.40 | 0.323 | 0.302 | 0.318 | met |
| tune_bottom | GHz | <= 9.8 | 9.562 | 9.496 | 9.632 | met |
| tune_top | GHz | >= 10.2 | 10.387 | 10.322 | 10.448 | met |
| pushing | MHz/V, each supply end held, 52 to 60 ns after EN | <= 150 | 24.6 | 17.4 | 79.4 | met |
| pushing_stretch | MHz/V | <= 75 (stretch) | 24.6 | 17.4 | 79.4 | missed at ff_hot (VTUNE 0.8 V) |
| power | mW, all supplies | <= 4 (tt) | 3.91 | | | met |
| detector_tracking | %, worst of 10 samples | <= 15 | 7.7 | 6.8 | 9.5 | met |
| phase_noise | dBc/Hz at 1 MHz, model estimate | <= -98 | -102.4 | -101.5 | -102.7 | met |
| phase_noise_stretch | dBc/Hz | <= -104 (stretch) | -102.4 | -101.5 | -102.7 | missed |
| model_agreement | %, model against transient | <= 10 | 5.3 | 5.0 | 4.9 | met |
| rail_stability | deg, worst of three loads | >= 45 | 50.0 | 46.0 | 45.4 | met |
| startup | ns, EN low / high | <= 2000 | 1379 / 1392 | 1750 / 1702 | 1114 / 1176 | met |
| test_mode | wrong or missing bits | 0 | 0 | 0 | 0 | met |
| sequencer_bench | failed checks | 0 | 0 (333 checks) | | | met |
| sequencer_setup, sequencer_hold | ns, slow / fast corner, 5% derate | >= 0 | 1.929 / 0.123 | | | met |
| sequencer_routing | violations | 0 | 0 | | | met |
| core_tune_top (core configuration) | GHz | >= 10.2 | | | | open: tool, see the stand-in below |
| core_tune_top_extracted (own stand-in) | GHz | >= 10.2 | 10.428 | 10.378 | 10.491 | met |
| amplitude_low_hot_low_vddd (own) | V single-ended, VTUNE 0.1 V, 85 C, VDDD 1.08 V, VCT settled | >= 0.25 | 0.266 | | 0.258 | met |
| amplitude_mismatch (own) | V, 10 samples at tt | 0.25 to 0.40 | 0.302 to 0.332 | | | met |
| lo_swing_ff_low_vdd (own) | V at VDD 0.85 V | >= 0.3 | | | 0.477 | met |
| rail_rejection (own) | dB at 1 MHz | >= 30 | 43.0 | 41.8 | 42.8 | met |
| standby_power (own) | mW, EN low | <= 0.15 (tt) | 0.148 | | | met |
| standby_amplitude (own) | mV, tank 30 to 40 ns after a 1 mV kick, EN low | < 1 | 0.000 | 0.000 | 0.000 | met |
| vct_sensitivity (own) | MHz/V, 50 to 60 ns after a 30 mV VCT step | -100 to 100 | 60 | 30 | 88 | met |
| vbias_noise (own) | nV/rtHz at 1 MHz | <= 4.5 | 2.42 | 3.81 | 2.77 | met |
| powerup (own) | us, every bias within 1%, EN low / high | <= 10 | 2.26 / 2.26 | 2.84 / 3.04 | 1.99 / 1.98 | met |
| bias_hold (own) | mV, VBIAS from 20 ns after release | <= 1 | 0.57 | 1.26 | 0.85 | missed at ss_cold, open |
| bias_hold_ready (own) | ns | <= 3 | 1.99 | 2.89 | 1.46 | met |
| buffer_lo_swing (own) | V at 0.25 V per side | >= 0.3 | 0.392 | 0.346 | 0.413 | met |
| buffer_current (own) | mA | <= 0.72 | 0.512 | 0.414 | 0.593 | met |
| detector_tracking_ff_low_vdd (own) | % at VDD 0.85 V | <= 15 | | | 15.7 | missed (crossing case) |
| comparator_decisions, comparator_mismatch (own) | wrong decisions | 0 | 0 (and 10 samples) | 0 | 0 | met |
| core_lu_b, core_wide_space (own) | violations on the drawn core | 0 | 0, 0 | | | met |

Phase-noise terms of the model at 1 MHz (dBc/Hz, tt / ss_cold / ff_hot, same run): Leeson -106.5 / -106.7 / -105.9, VCT -117.9 / -115.4 / -119.8, VBIAS -114.9 / -110.2 / -114.2, gate resistors -108.7 / -107.3 / -110.2, varactor-node resistors -108.8 / -108.5 / -109.8, pair flicker -114.6 / -114.5 / -114.6.

Planted faults, each caught in the same run: the buffer coupling slip (circuit, function_typical 0.087 V), the sequencer's synchronous reset (logic, 95 failed checks), the dc block's Metal5 plate 0.4 um from the coupling cap's (layout, core_wide_space 2 violations) and the VBIAS filter's bypass left on in class B (circuit, vbias_noise 36.9 / 25.2 / 42.9 nV/rtHz at tt / ss_cold / ff_hot; until c302d1c it was aimed at the model, three model runs of about 16 CPU minutes, and read phase_noise -90.8 / -93.1 / -90.1 dBc/Hz in the CI run of 73dad1a). The reference filter slip, aimed at phase noise while VCT was its largest term, failed the row at two corners only once the varactor nodes were held (-99.0 dBc/Hz at tt, -93.6 at ss_cold, CI run of a0e9517) and was retired for its three model runs of CPU time. The drawn core (`signoff run signoff/core.toml`): DRC clean with the kit's decks and the own wide-space check (the kit's deck does not pair two wide lines; Design notes, "Drawn core"), LVS matched, the planted gate-strap fault caught by LVS; 108.4 by 92.8 um. Other figures of the CI run: mid-tune frequency 10.04 GHz at tt, VCT 0.413 V at tt in class B, release amplitude 0.14 V differential at tt and 0.008 V at ss_cold (class B grows from it within the settling row), peak drain voltage of the pair 0.79 V (ff_hot), loaded Q 6.8 to 7.1 and start-up margin 4.6 to 5.4 dB (model). The whole-circuit benches run at 2 ps steps, which read frequencies about 0.4% and amplitudes 0.6 to 1% under 1 ps steps (Design notes, "CPU time at ss_cold"). The operating-point characterisation, the rail's loop, phase noise, the crossing runs and each design failure are in the Design notes.

![layout of the core](doc/core_layout.png)
![start-up at tt](doc/top_tt.png)
![tuning at the three corners](doc/tuning.png)
![phase-noise estimate](doc/phase_noise.png)

doc/core_layout.png is generated by layout/plot.py (`make layout`), the others by doc/plots.py from the CI run's top, tuning, detector and model runs.

CPU: the whole CI run of c77ad45 took 27 min 25 s on 8 cores and 174 CPU minutes, both configurations and the planted faults included, against a limit of 200; the CI run of 0cb36a4, with the same benches and figures, took 30 min 11 s and 192 CPU minutes, and the CI run of 0e8f94c, with one more planted fault of seconds, 31 min 41 s and 196 CPU minutes, so the margin is thin (Design notes, "CPU time at ss_cold").

## Use

| command | what it does |
|---|---|
| `make lo` | main job: the top bench at tt through `signoff sim`, printing the LO figures |
| `make test` | the test command: pytest, the drawn core and its extraction (`make layout`), then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the core into build/layout/core.gds, writes its own extracted netlist build/extracted/core.spice and redraws doc/core_layout.png |
| `make crossings` | once, outside CI: each block's shortest bench at the crossings of the specification's ranges (crossings/crossings.toml) |
| `.ci/run` | CI: installs what it uses, prints the open items, runs `make test` |
| `make cosim` | compiles the two sequencers that the testmode bench runs in Icarus (build/rtl/testmode.vvp); part of `make test` |
| `make sequencer` | the sequencer's self-checking bench and reset test in Icarus |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, with its slack and violations |
| `python3 doc/plots.py` | redraws doc/top_tt.png, doc/tuning.png, doc/detector.png and doc/phase_noise.png from the last `signoff run` |

The project needs ngspice, KLayout, Magic, Netgen, Icarus Verilog, Yosys and OpenROAD with the kit's stock flow under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, Python 3 with requirements.txt, and `signoff`, the project's sign-off tool (`signoff help`). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and the top level |
| models/ | lumped tank inductor |
| benches/ | ngspice decks run by signoff; benches/model/ the model's decks; benches/char/ hand characterisation decks |
| layout/ | core drawing script, own extraction, layout plot, and a check of two kit rules (layout/rules.py) |
| crossings/ | configuration of the crossing runs |
| rtl/ | test sequencer; rtl/tb/ its self-checking bench |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| saddle_tank/ | measurement code for the top and tuning benches; saddle_tank/openloop/ the open-loop model |
| tests/ | pytest tests; tests/cases/ their inputs; tests/faults/ planted faults |
| signoff/ | configurations (whole circuit, drawn core), locked limits (copy), pending list |
| doc/ | datasheet, design review table, design notes, plots and their generator |

## Open items

signoff/pending lists every row not met and every part not built, with its figure and reason; CI prints it.
