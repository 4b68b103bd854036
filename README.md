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

RESULTS_SECTION

## Use

| command | what it does |
|---|---|
| `make lo` | main job: the top bench at tt through `signoff sim`, printing the LO figures |
| `make test` | the test command: pytest, the drawn core and its extraction (`make layout`), then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the core into build/layout/core.gds, writes its own extracted netlist build/extracted/core.spice and redraws doc/core_layout.png |
| `make crossings` | once, outside CI: each block's shortest bench at the crossings of the specification's ranges (crossings/crossings.toml) |
| `.ci/run` | CI: installs what it uses, prints the open items, runs `make test` |
| `python3 doc/plots.py` | redraws doc/top_tt.png and doc/tuning_tt.png from the last `signoff run` |

The project needs ngspice with the IHP SG13G2 kit under PDK_ROOT, Python 3 with requirements.txt, and `signoff`, the project's sign-off tool (`signoff help`). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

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
