# saddle_tank

saddle_tank is a 10 GHz class-B cross-coupled LC VCO hard macro on IHP SG13G2, the local oscillator of an X-band transceiver. A tail-less NMOS cross-coupled pair drives a 0.5 nH differential inductor (a lumped model, outside the drawn core) whose centre tap sits on a regulated rail, VCT, about 0.38 V. The class-B amplitude is the supply-limited swing that VCT sets, and VDD reaches the tank only through the rail. PMOS switches hold the pair's gates at a replica hold level for start-up, then release them to a replica bias near threshold. Tuning is by sg13_hv_svaricap groups AC-coupled to the tank and biased from the ground-referred VTUNE pin. A source-follower buffer drives the divider; a peak detector and a switched-capacitor StrongARM comparator let production test read the amplitude.

Every analog block is transistors; the core is drawn (layout/core.py), and the whole-circuit benches simulate its extracted netlist. The model, the test sequencer and the test mode are not built yet (see Open items).

## Block diagram

```
 VDD --> rail (1:50 PMOS mirror, PI error amp on VDDD, feed-forward, 100 pF) --> VCT
           ^ VREF, VBP                                                              |
           |                                     inductor (0.5 nH, Q 12, centre tap on VCT)
           |                                            TANKP        TANKN
           |                                              |            |
 VTUNE ----------------------------------------> core: pair, svaricaps, coupling, gate RC, hold switches (drawn)
           |                                              ^     ^     ^
           |                                        VBIAS |     | VHOLD | HOLDB
 EN, HOLD, THOLD --> bias (reference, replicas, hold logic on VDDD) --> VBN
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
| TEST_CLK | input, VDDD level | 100 MHz | comparator clock in test mode |
| THOLD, SEL | inputs, VDDD level | | from the sequencer: test hold, reference select |
| CMP | output, VDDD level | | comparator decision, to the sequencer |
| REF_LO, REF_HI, REF_COM | analog inputs | 0.3 to 0.9 V | bench levels for the amplitude test |

Ports beside the architecture's lists: the bias block has VDDD (its reference and replicas run from VDDD so that VBIAS does not follow VDD) and VBP, the reference's PMOS mirror gate, which the rail takes as its bias so that its feed-forward follows the reference; the detector has VDDD for its gate level.

## Results

Figures from the CI run (`.ci/run` on a clean clone, 2026-12-25; `signoff run signoff/saddle_tank.toml`, table in build/signoff/saddle_tank/spec/table.md). The core in every whole-circuit and core bench is the drawn core's own extracted netlist (build/extracted/core.spice, devices as drawn and Magic's wiring capacitance); signoff's report calls it the schematic because its own pex refuses that netlist (signoff/pending). The other blocks are schematic. The limits are the specification's; rows marked "own" are the project's own.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical | LO swing, V diff peak | >= 0.3 | 0.468 | | | met |
| function_corners | LO swing, V diff peak | >= 0.3 | 0.468 | 0.376 | 0.501 | met |
| settling | ns from EN | <= 30 | 20.7 | 19.7 | 12.9 | met |
| amplitude_low | V single-ended | >= 0.25 | 0.276 | 0.255 | 0.279 | met |
| amplitude_high | V single-ended | <= 0.40 | 0.316 | 0.294 | 0.322 | met |
| tune_bottom | GHz | <= 9.8 | 9.550 | 9.507 | 9.634 | met |
| tune_top | GHz | >= 10.2 | 10.362 | 10.318 | 10.435 | met |
| pushing | MHz/V | <= 150 | 98.2 | 75.4 | 68.5 | met |
| pushing_stretch | MHz/V | <= 75 (stretch) | 98.2 | 75.4 | 68.5 | missed at tt and ss_cold |
| power | mW, all supplies | <= 4 (tt) | 3.67 | | | met |
| detector_tracking | %, worst of 10 samples | <= 15 | 7.7 | 6.8 | 9.5 | met |
| rail_stability | deg, worst of three loads | >= 45 | 57.4 | 54.6 | 66.5 | met |
| startup | ns, EN low / high | <= 2000 | 1119 / 1087 | 1384 / 1255 | 952 / 952 | met |
| core_tune_top (core configuration) | GHz | >= 10.2 | | | | open: tool, see the stand-in below |
| core_tune_top_extracted (own stand-in) | GHz | >= 10.2 | 10.360 | 10.321 | 10.413 | met |
| phase_noise, model_agreement | | | | | | model not built |
| test_mode, sequencer_* | | | | | | sequencer not built |
| amplitude_mismatch (own) | V, 10 samples at tt | 0.25 to 0.40 | 0.303 to 0.328 | | | met |
| lo_swing_ff_low_vdd (own) | V at VDD 0.85 V | >= 0.3 | | | 0.488 | met |
| rail_rejection (own) | dB at 1 MHz | >= 30 | 35.4 | 36.4 | 30.2 | met |
| bias_hold_ready (own) | ns | <= 3 | 1.78 | 2.62 | 1.31 | met |
| buffer_lo_swing (own) | V at 0.25 V per side | >= 0.3 | 0.392 | 0.346 | 0.413 | met |
| buffer_current (own) | mA | <= 0.72 | 0.512 | 0.414 | 0.593 | met |
| detector_tracking_ff_low_vdd (own) | % at VDD 0.85 V | <= 15 | | | 15.7 | missed (crossing case) |
| comparator_decisions, comparator_mismatch (own) | wrong decisions | 0 | 0 (and 10 samples) | 0 | 0 | met |
| core_lu_b, core_wide_space (own) | violations on the drawn core | 0 | 0, 0 | | | met |

The drawn core (`signoff run signoff/core.toml`): DRC clean with the kit's decks, LVS matched, the planted layout fault caught by LVS; 108.4 by 92.8 um. Other figures of the CI run: mid-tune frequency 10.02 GHz at tt, VCT 0.388 V at tt in class B, release amplitude 0.42 V differential at tt and 0.03 V at ss_cold, peak drain voltage of the pair 0.76 V (ff_hot). The operating-point characterisation, the rail's loop, the crossing runs and each design failure are in the Design notes.

![layout of the core](doc/core_layout.png)
![start-up at tt](doc/top_tt.png)
![tuning at tt](doc/tuning_tt.png)

doc/core_layout.png is generated by layout/plot.py (`make layout`), the other two by doc/plots.py from the CI run's top and tuning runs at tt.

CPU: the whole CI run took 13 min 39 s on 8 cores and 81 CPU minutes.

## Use

| command | what it does |
|---|---|
| `make lo` | main job: the top bench at tt through `signoff sim`, printing the LO figures |
| `make test` | the test command: pytest, the drawn core and its extraction (`make layout`), then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the core into build/layout/core.gds, writes its own extracted netlist build/extracted/core.spice and redraws doc/core_layout.png |
| `make crossings` | once, outside CI: each block's shortest bench at the crossings of the specification's ranges (crossings/crossings.toml) |
| `.ci/run` | CI: installs what it uses, prints the open items, runs `make test` |
| `python3 doc/plots.py` | redraws doc/top_tt.png and doc/tuning_tt.png from the last `signoff run` |

The project needs ngspice, KLayout, Magic and Netgen with the IHP SG13G2 kit under PDK_ROOT, Python 3 with requirements.txt, and `signoff`, the project's sign-off tool (`signoff help`). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and the top level |
| models/ | lumped tank inductor |
| benches/ | ngspice decks run by signoff; benches/char/ hand characterisation decks |
| layout/ | core drawing script, own extraction, layout plot, and a check of two kit rules (layout/rules.py) |
| crossings/ | configuration of the crossing runs |
| saddle_tank/ | measurement code for the top and tuning benches |
| tests/ | pytest cases; tests/faults/ planted faults |
| signoff/ | configurations (whole circuit, drawn core), locked limits (copy), pending list |
| doc/ | design review table, design notes, plots and their generator |

## Open items

signoff/pending lists every row not met and every part not built, with its figure and reason; CI prints it.
