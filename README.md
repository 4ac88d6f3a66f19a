# Pritone

Pritone is a fully differential switched-capacitor band-pass biquad for the resonator pick-off of a capacitive MEMS sensor, on IHP SG13G2 with sg13_lv devices and MIM capacitors. It is centred at 32 kHz with a Q of 4 and 12 dB of peak gain, runs from 1.08 to 1.32 V over -40 to 85 C with a 1.024 MHz clock, and at power-up it trims the input offset of its second OTA by a successive-approximation search. The analog part is hand-written SPICE on the kit's devices, but for the two capacitor arrays, which scripts/capunits.py writes, and the calibration logic is SystemVerilog that runs inside the transistor benches through ngspice's d_cosim with Icarus.

```
             +----------------------- C3 (-V2) <------------------+
             |   +---- Cd (-V1, one period late) <--+             |
             v   v                                  |             |
 inp,inn --> Cin --> [ integ1: OTA1, CA ] --+--> outp,outn (V1)   |
                                            |                     |
                                            +--> C2 --> [ integ2: OTA2, CB ] --> V2
                                                         |  ^ trimdac (6 bit + half unit)
                                                         v  |
                                                   strongarm --> cal logic (rtl/cal.sv)
 bias: reference, VCMO = avdd/2 (vcm), VCMI = avdd/4, ready      nocgen: phi1, phi2, early phases
```

The design is described in doc/datasheet.md. doc/design_review.rst keeps the review findings with the runs that cover them, and doc/design_notes.md keeps each design failure met with its cause and fix.

## Results

integ2 is drawn and extracted; every bench that holds it simulates its extracted netlist (build/extracted/integ2_sim.spice, capacitance only, parallel fingers merged with each net's junctions kept), as the run folders' cells.spice show, though signoff's values.csv of signoff/pritone.toml labels these figures "schematic". The rest is schematic (kit transistors, MIM capacitors and poly resistors, estimated wire loads). Q, THD and the f0 agreement come from the Python model (model/), whose OTA transfers and reference ring are simulated at the same corner in the same run, and the noise figure is an estimate from per-phase .noise runs. All figures of the table come from one `.ci/run` of commit a01ddb1 on a clean clone with an empty HOME on 2026-12-25 (8 cores): signoff/integ2.toml ended SIGNOFF PASS and signoff/pritone.toml SIGNOFF OPEN, with every failure on the pending list. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C). OTA2's offset is the differential input V(wgp) - V(wgn) that its loop holds at the end of integ2's hold phase (doc/datasheet.md, Offset and trim).

| figure | limit | tt / ss_cold / ff_hot | netlist | margin, status |
|---|---|---|---|---|
| centre frequency, ring after a step (kHz) | 31.36 to 32.64 | 31.99 / 31.94 / 31.99 | integ2 extracted | 0.58 kHz, met |
| Q, ring of the model | 3.6 to 4.4 | 4.02 / 4.02 / 4.02 | model | 0.38, met |
| model f0 against the transistors' (%) | -1 to 1 | 0.01 / 0.17 / 0.01 | model, integ2 extracted | 0.83%, met |
| THD at 0.6 Vpp differential output (dBc) | at most -55 (stretch -65 at tt) | -128.1 / -123.0 / -127.8 | model | 68.0 dB, met |
| input-referred noise at 32 kHz (nV/rtHz) | at most 500 (stretch 300) | 492 / 363 / 585 | estimate, integ2 extracted | missed at ff_hot, pending |
| gain at 32 kHz, 0.6 Vpp output (dB) | 11 to 13, tt | 12.07 | integ2 extracted | 0.93 dB, met |
| THD of that tone with the filter's ring fitted out (dBc) | printed | -94.3 | integ2 extracted | printed |
| supply current while filtering (uA) | at most 280, tt | 248.4 | integ2 extracted | 31.6 uA, met |
| OTA2 input-referred offset after trim, 60 seeds at 1.08 V and -40, 27, 85 C, planted 5 mV (mV) | -1 to 1 | -0.30 to 0.36 at -40 C, -0.31 to 0.40 at 27 C, -0.34 to 0.44 at 85 C; every run ends | integ2 extracted | 0.56 mV, met |
| OTA2 input-referred offset before trim, same runs, code 32 (mV) | printed | -5.94 to -3.71 | integ2 extracted | printed |
| calibration time from en at the start of a 2 us ramp (us) | at most 25 | 16.6 / 16.6 / 16.6 | integ2 extracted | 8.4 us, met |
| OTA2 offset after trim, en with a 50 us ramp (mV) | -1 to 1 (own row) | -0.24 / 0.00 / 0.43 | integ2 extracted | 0.57 mV, met |
| OTA2 offset after trim at 1.08 V, then avdd at 1.32 V (mV) | -1 to 1 (own row, RV3) | 0.50 / 0.14 / 0.42 | integ2 extracted | 0.50 mV, met |
| OTA2 offset after trim with integ1 in place (mV) | -1 to 1 (own row, DR4) | -0.28 / -0.02 / -0.28 | integ2 extracted | 0.72 mV, met |
| filter output offset, ring and whole-filter trim (mV) | printed | ring -0.20 / 0.58 / -0.20; trim_filter -0.41 / -0.12 / -0.40 | integ2 extracted | printed |
| trim span, mid code to code 0 and to code 63 (mV) | at least 16 | 22.59 / 20.84 / 22.44 | schematic | 4.84 mV, met |
| trim span, 20 seeds at tt (mV) | at least 16 (own rows) | 19.82 to 27.82 | schematic | 3.82 mV, met |
| trim step across code 15, 31, 47, 20 seeds at tt (LSB) | 0.5 to 1.5 (own rows) | 0.87 to 1.10, 0.71 to 1.17, 0.87 to 1.10 | schematic | met |
| trim span of the drawn integ2 alone, referred to OTA2's input (mV) | at least 16 | 21.79 / 20.05 / 21.64 | integ2 extracted | 4.05 mV, met |
| comparator offset, sigma of 20 seeds at tt (mV) | printed | 2.21 | schematic | printed |
| OTA1, OTA2 unity-gain bandwidth (MHz) | at least 5 | 8.1 / 13.4 / 6.4; 12.3 / 22.9 / 8.9 | schematic | 1.4 MHz, met |
| OTA1, OTA2 differential phase margin (deg) | at least 60 | 80 / 94 / 68; 95 / 99 / 84 | schematic | 7.8 deg, met |
| OTA1, OTA2 common-mode phase margin (deg) | at least 45 | 76 / 84 / 72; 87 / 103 / 84 | schematic | 26 deg, met |
| switch residue, rising and falling step (%) | at most 0.05 | below 5e-5 at every corner | schematic | met |
| bias start-up to 2% (us) | at most 10 | 2.02 / 2.05 / 2.01 | schematic | 7.9 us, met |
| VCMO shift in reset with 20 mV on OTA1 (mV) | at most 5 (own row) | 0.034 / 0.058 / 0.015 | integ2 extracted | met |
| logic bench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | logic | met |
| calibration logic through the stock OpenROAD flow: setup and hold slack, slow and fast library corners, 5% derate (ns); routing violations | at least 0; 0 | 4.280 and 0.341 slow, 4.586 and 0.113 fast; 0 | routed logic | met |
| integ2 DRC, LVS | 0 errors, match | 0, 356 devices and 30 ports match | layout | met |
| LU.b and wide-line spacing (scripts/rules.py) | 0 | 0 | layout | met |
| clock and logic couplings into integ2's sensitive nets, p side against n side (scripts/couplings.py) | within 0.05 fF (own gate) | 0 of 284 pairs over, worst 0.049 fF | integ2 extracted | met |
| avdd, vss from pin to the far end of a supply track (scripts/rails.py) | printed | 21.7, 24.1 ohm; 3.4, 3.7 mV at 155 uA | layout | printed |

The kit's KLayout deck passes two wide lines that are closer than the wide-line rules allow, because it tests a wide line against all metal, where the coincident edges of a wide pair hide each other. scripts/rules.py also tests wide lines among themselves and covers this case, which the C2/CB array's first pitch met (doc/design_review.rst, RW3).

integ2 is drawn balanced: each device with a p/n twin sits beside its twin with the p one flipped, and every p/n net runs between vss shields (doc/datasheet.md, Layout of integ2). On the layout before it, p1eg coupled 0.856 fF into c2tp against 0.046 fF into c2tn and C2's crossed plates 90.3 against 16.0 fF. integ2 alone at code 32 read -0.93 and -1.05 mV referred to V1 at 1.08 and 1.32 V and an output common mode 44 mV below VCMO at 1.32 V; redrawn it reads -0.20 and -0.20 mV and -14 mV (integ2_offset at tt, ``signoff sim``, commit c5d5f26). The bias core is cascoded, so its current moves 0.38 to 0.40% from 1.08 to 1.32 V against 6 to 8% (bias_supply, ``signoff sim``, schematic). integ2_offset and bias_supply are benches that no row of the locked limits uses, so `signoff run` leaves them out and they are run by `signoff sim`.

OTA1 runs at three times the pair current of OTA2 with 6 pF of Miller capacitance, because the per-phase noise estimate showed the noise that CA holds at the end of phi2 to come mostly from OTA1. This lowered the estimate at ff_hot from 666 to 575 nV/rtHz (closed form of the per-phase sources) and raised the supply current from 218 to 240 uA; the cascoded bias core adds 8 uA more. A larger Miller capacitor on OTA2 lowered the estimate further, to 530 nV/rtHz at ff_hot, but slowed OTA2 so far that the trim on a 50 us ramp at ss_cold missed (4.96 mV in the .ci/run of commit e60318e, 66 minutes), so it was taken back (doc/design_notes.md, Noise).

The whole `.ci/run` of commit a01ddb1 took 57 minutes of wall time (3398 s) on 8 cores. Its 137 deck runs add up to 20608 s of ngspice time (scripts/runcost.py, elapsed time of each single-threaded run while the two configurations shared the cores): 6818 s for the three rings, 1406 s for the tone, 9320 s for the 69 trim runs, 500 s for the three whole-filter trim runs and 1159 s for integ2_trim. runcost.py reads the run.log of deck benches only, so the command benches are not in that sum: the model bench's three 32-sample rings took 386 to 398 s each, its fault run about 362 s a ring where the ring could be fitted, and the noise bench 18 to 186 s a corner (at ss_cold its seed operating point takes ngspice's transient op), about 2200 s in all. The `.ci/run` of commit c8fe8ca, which only restructures the layout, coupling and rail scripts with the same GDS, extraction and figures, took 57 minutes (3423 s), with every figure of signoff/pritone.toml equal to this run's. The two `.ci/run`s before a01ddb1, on the way to this layout, took 56 minutes (3369 s, commit c7d41d7) and 61 minutes (3653 s, commit c5d5f26, with up to three integ2_offset runs of `signoff sim` sharing the machine during its first ten minutes). The `.ci/run` of commit 2f46c20, before integ2 was redrawn, took 51 minutes (3041 s).

Not met, and so on the pending list: the noise estimate at ff_hot (three recorded attempts in doc/design_notes.md, Noise). Every one of the 60 trim runs ended in this run and in the one of commit c5d5f26, against three that stopped in ngspice before the redraw; the cause of those stops (the kit's compiled PSP model has no Newton limiting, and ngspice retries a diverged step from its diverged iterate, doc/design_notes.md, Simulator stops) is not fixed and stays listed (rv2_cause). The layout fault (a Metal1 gate pad under the minimum area) is caught by drc. The circuit faults are a nulling resistor drawn ten times wide, caught by OTA1's phase margin, and first-stage loads at a tenth of their length, caught by the model's Q (3.48 at tt and 0.44 at ff_hot in that run), and the logic fault is a clear raised only once, caught by the self-checking bench.

![32 kHz tone at tt](doc/tone_tt.png)
![ring after release at the three corners](doc/ring.png)
![frequency response, model and transistor tone](doc/response.png)
![distortion against output amplitude](doc/distortion.png)
![noise estimate](doc/noise.png)
![trim search](doc/trim_search.png)
![integ2 layout](doc/integ2_layout.png)

The plots are drawn by scripts/plots.py (matplotlib) from the run folders of the .ci/run of commit a01ddb1 that the table comes from.

## Commands

Set up and run the filter's main bench (the tone at the centre frequency, typical corner):

    make all && signoff sim signoff/pritone.toml tone --corner tt

Run the tests, which run `signoff run` whole on every configuration in signoff/ (side by side), print signoff/pending, and sum the ngspice time, iterations and accepted timepoints of every run from its rusage lines (scripts/runcost.py):

    make check

Before those runs it runs scripts/rules.py, scripts/couplings.py and scripts/rails.py. scripts/couplings.py lists every coupling of a clock or logic net of integ2, and of C2's bottom plates onto its top plates, into integ2's sensitive nets beside its p/n twin, and fails while a pair differs by more than 0.05 fF (the DAC's code lines are listed but not bounded, doc/datasheet.md, Layout of integ2). scripts/rails.py prints the resistance of avdd and vss from their pins to the far end of each supply track of the drawn GDS and the drop at integ2's current.

Outside CI, `make crossings` runs the block benches at the crossing corners (doc/crossings.md), `make review` the design-review runs of integ1 settling and the OTA2 tail after done, and `make flow` the calibration logic through the OpenROAD flow into build/flow (the flow bench runs the same script).

.ci/run installs what these need and runs `make check`.

## Tools

The project needs ngspice 45 with d_cosim (Icarus), Icarus Verilog, Python 3 with numpy, scipy and the klayout module (pytest for the tests, matplotlib for the plots), the IHP SG13G2 kit under PDK_ROOT with its KLayout PCells, the OpenROAD flow scripts under FLOW_HOME with openroad, yosys (with its built-in read_slang), klayout and a Python 3 with the yaml module for the flow's helpers (scripts/flow.sh takes $PYTHON_EXE or the first python3 that has it), and `signoff`, the sign-off command of this workplace, which also runs Magic and netgen for the extraction and LVS of integ2. `signoff run` judges every row of signoff/pritone.limits.toml on the benches. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.
