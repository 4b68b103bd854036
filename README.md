# saddle_tank

saddle_tank is a 10 GHz class-B cross-coupled LC VCO hard macro on IHP SG13G2, the local oscillator of an X-band transceiver. A tail-less NMOS cross-coupled pair drives a 0.5 nH differential inductor (a lumped model, outside the drawn core). PMOS switches hold the pair's gates at VDD for start-up, then release them to a replica bias. Tuning is by sg13_hv_svaricap groups AC-coupled to the tank and biased from the ground-referred VTUNE pin. A source-follower buffer drives the divider; a peak detector and a switched-capacitor StrongARM comparator let production test read the amplitude.

This is the first cut: every analog block as transistors, judged on the schematic. The test sequencer, the model and the drawn core are not built yet (see Open items).

## Block diagram

```
 VDD ---- inductor (0.5 nH, Q 12, centre tap) ----+
                TANKP        TANKN                 |
                  |            |                   |
 VTUNE --------> core: pair, svaricaps, coupling, gate RC, start-up switches
                  ^     ^
           VBIAS  |     | HOLDB
 EN, HOLD, THOLD -> bias (reference and replica on VDDD, hold logic) --> VBN
                  |            |
                  +--> buffer (AC-coupled followers) --> OUTP, OUTN (30 fF each)
                  |            |
                  +--> detector --> DET, REP --> comparator (SC front end, VDDD) --> CMP
                                 TEST_CLK, SEL, REF_LO, REF_HI, REF_COM --^
```

## Pins of the top cell (cells/saddle_tank.spice)

| pin | type | range | function |
|---|---|---|---|
| VDD | supply | 0.85 to 0.95 V | analog supply, inductor centre tap |
| VDDD | supply | 1.08 to 1.32 V | comparator, bias reference, buffer gate bias |
| VSS | ground | | |
| EN | input, VDDD level | | high enables bias, buffer and detector |
| HOLD | input, VDDD level | | high holds the gates at VDD; falling edge releases to class B; at most 1 us |
| VTUNE | analog input | 0.1 to 0.8 V | tune, ground-referred |
| OUTP, OUTN | analog output | | LO to the divider, 30 fF per side |
| TEST_CLK | input, VDDD level | 100 MHz | comparator clock in test mode |
| THOLD, SEL | inputs, VDDD level | | from the sequencer: test hold, reference select |
| CMP | output, VDDD level | | comparator decision, to the sequencer |
| REF_LO, REF_HI, REF_COM | analog inputs | 0.3 to 0.9 V | bench levels for the amplitude test |

The bias block has a VDDD port beside the architecture's list: its reference and replica run from VDDD so that VBIAS does not follow VDD (Design notes, "Design failures").

## Results

Every figure is from the schematic (no block is drawn yet), made by `signoff sim signoff/saddle_tank.toml BENCH --corner CORNER` on 2026-12-24, one bench at one corner; the benches and the cells are those of this commit. The limits are the specification's; rows marked "own" are the project's own. n.m.: not measured (the run gave no steady figure, which counts as a miss).

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical | LO swing, V diff peak | >= 0.3 | 0.549 | | | met |
| function_corners | LO swing, V diff peak | >= 0.3 | 0.549 | 0.217 | 0.627 | ss_cold missed |
| settling | ns from EN | <= 30 | 22.2 | 51.9 | 12.0 | ss_cold missed |
| power | mW, all supplies | <= 4 (tt) | 6.32 | | | missed |
| amplitude_low | V single-ended | >= 0.25 | 0.082 | n.m. | 0.350 | missed |
| amplitude_high | V single-ended | <= 0.40 | 0.575 | n.m. | 0.594 | missed |
| tune_bottom | GHz | <= 9.8 | 9.392 | n.m. | 9.549 | ss_cold missed |
| tune_top | GHz | >= 10.2 | 10.589 | n.m. | 10.666 | ss_cold missed |
| pushing | MHz/V | <= 150 | 118.7 | n.m. | 123.6 | ss_cold missed |
| pushing_stretch | MHz/V | <= 75 (stretch) | 118.7 | n.m. | 123.6 | missed |
| detector_tracking | %, worst of 10 samples | <= 15 | 13.2 | 14.0 | 12.4 | met |
| phase_noise | dBc/Hz at 1 MHz | <= -98 | | | | model not built |
| model_agreement | % | <= 10 | | | | model not built |
| test_mode, sequencer_* | | | | | | sequencer not built |
| lo_swing_ff_low_vdd (own) | LO swing at VDD 0.85 V, VDDD 1.32 V | >= 0.3 | | | 0.533 | met |
| bias_start (own) | ns, EN to VBIAS within 5% | <= 10 | 6.72 | 8.21 | 6.10 | met |
| comparator_decisions (own) | wrong decisions | 0 | 0 | 7 | 0 | ss_cold missed |
| inductor_l, inductor_q (own) | nH, Q at 10 GHz | 0.49 to 0.51, 11.5 to 12.5 | 0.500, 12.0 | | | met |

Other figures of the same runs: mid-tune frequency 10.074 GHz at tt (10.008 ss_cold, 10.147 ff_hot); peak class-B drain-source voltage 1.32 V at tt (1.09, 1.47); release ratio 1.09 at tt against the architecture's budget of 2. The measurements that the plan asks of the first cut (amplitude against bias and supply, loaded Q, varactor C-V and Q, CPU time per bench) are in the Design notes, and the review findings with their tests in the Design review table.

CPU: about 15 CPU minutes per corner, the tuning bench 11 of them (Design notes, "CPU time at ss_cold"). The whole CI run (`.ci/run` on a clean clone, 2026-12-24, 8 cores): 16 min 53 s and 57.8 CPU minutes, of which the planted-fault run is 205 s.

![start-up at tt](doc/top_tt.png)
![tuning at tt](doc/tuning_tt.png)

Both plots are generated by doc/plots.py from the CI run's top and tuning runs at tt.

## Use

| command | what it does |
|---|---|
| `make lo` | main job: the top bench at tt through `signoff sim`, printing the LO figures |
| `make test` | the test command: pytest on the measurement package, then `signoff run` on each configuration in signoff/ |
| `.ci/run` | CI: installs what it uses, prints the open items, runs `make test` |
| `python3 doc/plots.py` | redraws doc/top_tt.png and doc/tuning_tt.png from the last `signoff run` |

The project needs ngspice with the IHP SG13G2 kit under PDK_ROOT, Python 3 with requirements.txt, and `signoff`, the project's sign-off tool (`signoff help`). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and the top level |
| models/ | lumped tank inductor |
| benches/ | ngspice decks run by signoff; benches/char/ hand characterisation decks |
| saddle_tank/ | measurement code for the top and tuning benches |
| tests/ | pytest cases; tests/faults/ planted faults |
| signoff/ | configuration, locked limits (copy), pending list |
| doc/ | design review table, design notes, plots and their generator |

## Open items

signoff/pending lists every row not met and every part not built, with its figure and reason; CI prints it.
