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

RESULTS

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
