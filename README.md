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

integ2 is drawn and extracted; every bench that holds it simulates its extracted netlist (build/extracted/integ2_sim.spice, capacitance only, parallel fingers merged with each net's junctions kept), as the run folders' cells.spice show, though signoff's values.csv of signoff/pritone.toml labels these figures "schematic". The rest is schematic (kit transistors, MIM capacitors and poly resistors, estimated wire loads). Q, THD and the f0 agreement come from the Python model (model/), whose OTA transfers and reference ring are simulated at the same corner in the same run, and the noise figure is an estimate from per-phase .noise runs. All figures of the table come from one `.ci/run` of commit 5ec272f on a clean clone with an empty HOME on 2026-12-26 (8 cores): signoff/integ2.toml and signoff/pritone.toml both ended SIGNOFF PASS; the project's own open items are on the pending list. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C). OTA2's offset is the differential input V(wgp) - V(wgn) that its loop holds at the end of integ2's hold phase (doc/datasheet.md, Offset and trim).

| figure | limit | tt / ss_cold / ff_hot | netlist | margin, status |
|---|---|---|---|---|
| centre frequency, ring after a step (kHz) | 31.36 to 32.64 | 31.99 / 32.00 / 31.99 | integ2 extracted | 0.63 kHz, met |
| Q, ring of the model | 3.6 to 4.4 | 4.02 / 4.02 / 4.02 | model | 0.38, met |
| model f0 against the transistors' (%) | -1 to 1 | 0.01 / 0.01 / 0.01 | model, integ2 extracted | 0.99%, met |
| THD at 0.6 Vpp differential output (dBc) | at most -55 (stretch -65 at tt) | -112.0 / -113.7 / -116.0 | model | 57.0 dB, met |
| input-referred noise at 32 kHz (nV/rtHz) | at most 500 (stretch 300) | 399 / 303 / 472 | estimate, integ2 extracted | 28 nV/rtHz, met; stretch missed |
| gain at 32 kHz, 0.6 Vpp output (dB) | 11 to 13, tt | 12.07 | integ2 extracted | 0.93 dB, met |
| THD of that tone with the filter's ring fitted out (dBc) | printed | -102.1 | integ2 extracted | printed |
| supply current while filtering (uA) | at most 280, tt | 258.6 | integ2 extracted | 21.4 uA, met |
| OTA2 input-referred offset after trim, 60 seeds at 1.08 V and -40, 27, 85 C, planted 5 mV (mV) | -1 to 1 | -0.42 to 0.22 at -40 C, -0.45 to 0.24 at 27 C, -0.30 to 0.33 at 85 C; every run ends | integ2 extracted | 0.55 mV, met |
| OTA2 input-referred offset before trim, same runs, code 32 (mV) | printed | -5.67 to -4.10 | integ2 extracted | printed |
| calibration time from en with both supplies at or above 1.08 V, run with en at the start of a 2 us ramp (us) | at most 25 | 16.6 / 16.6 / 16.6 | integ2 extracted | 8.4 us, met |
| OTA2 offset after trim, en with a 50 us ramp (mV) | -1 to 1 (own row) | 0.23 / -0.26 / 0.20 | integ2 extracted | 0.74 mV, met |
| OTA2 offset after trim at 1.08 V, then avdd at 1.32 V (mV) | -1 to 1 (own row, RV3) | 0.27 / -0.12 / 0.20 | integ2 extracted | 0.73 mV, met |
| OTA2 offset after trim with integ1 in place (mV) | -1 to 1 (own row, DR4) | 0.21 / -0.28 / 0.20 | integ2 extracted | 0.72 mV, met |
| filter output offset, ring and whole-filter trim (mV) | printed | ring -0.20 / -0.17 / -0.21; trim_filter 0.55 / -0.01 / 0.49 | integ2 extracted | printed |
| trim span, mid code to code 0 and to code 63 (mV) | at least 16 | 22.33 / 20.73 / 21.97 | schematic | 4.73 mV, met |
| trim span, 20 seeds at tt (mV) | at least 16 (own rows) | 19.04 to 24.39 | schematic | 3.04 mV, met |
| trim step across code 15, 31, 47, 20 seeds at tt (LSB) | 0.5 to 1.5 (own rows) | 0.81 to 1.10, 0.77 to 1.07, 0.81 to 1.10 | schematic | met |
| trim span of the drawn integ2 alone, referred to OTA2's input (mV) | at least 16 | 21.94 / 20.69 / 21.22 | integ2 extracted | 4.69 mV, met |
| comparator offset, sigma of 20 seeds at tt (mV) | printed | 2.21 | schematic | printed |
| OTA1, OTA2 unity-gain bandwidth (MHz) | at least 5 | 8.5 / 13.2 / 6.9; 10.8 / 18.3 / 8.5 | schematic | 1.9 MHz, met |
| OTA1, OTA2 differential phase margin (deg) | at least 60 | 78 / 89 / 67; 88 / 97 / 77 | schematic | 7.1 deg, met |
| OTA1, OTA2 common-mode phase margin (deg) | at least 45 | 76 / 80 / 72; 82 / 91 / 79 | schematic | 27 deg, met |
| switch residue, rising and falling step (%) | at most 0.05 | below 5e-5 at every corner | schematic | met |
| bias start-up to 2% (us) | at most 10 | 2.02 / 2.05 / 2.01 | schematic | 7.9 us, met |
| VCMO shift in reset with 20 mV on OTA1 (mV) | at most 5 (own row) | 0.045 / 0.074 / 0.020 | integ2 extracted | met |
| logic bench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | logic | met |
| calibration logic through the stock OpenROAD flow: setup and hold slack, slow and fast library corners, 5% derate (ns); routing violations | at least 0; 0 | 4.280 and 0.341 slow, 4.586 and 0.113 fast; 0 | routed logic | met |
| integ2 DRC, LVS | 0 errors, match | 0, 241 devices match uniquely | layout | met |
| LU.b and wide-line spacing (scripts/rules.py) | 0 | 0 | layout | met |
| clock and logic couplings into integ2's sensitive nets, p side against n side (scripts/couplings.py) | within 0.05 fF (own gate) | 0 of 284 pairs over, worst 0.049 fF | integ2 extracted | met |
| avdd, vss from pin to the far end of a supply track (scripts/rails.py) | printed | 22.3, 24.6 ohm; 3.5, 3.8 mV at 155 uA | layout | printed |

The kit's KLayout deck passes two wide lines that are closer than the wide-line rules allow, because it tests a wide line against all metal, where the coincident edges of a wide pair hide each other. scripts/rules.py also tests wide lines among themselves and covers this case, which the C2/CB array's first pitch met (doc/design_review.rst, RW3).

integ2 is drawn balanced: each device with a p/n twin sits beside its twin with the p one flipped, and every p/n net runs between vss shields (doc/datasheet.md, Layout of integ2). On the layout before it, p1eg coupled 0.856 fF into c2tp against 0.046 fF into c2tn and C2's crossed plates 90.3 against 16.0 fF. integ2 alone at code 32 read -0.93 and -1.05 mV referred to V1 at 1.08 and 1.32 V and an output common mode 44 mV below VCMO at 1.32 V; redrawn it reads -0.20 and -0.20 mV and -14 mV (integ2_offset at tt, ``signoff sim``, commit c5d5f26). The bias core is cascoded, so its current moves 0.38 to 0.40% from 1.08 to 1.32 V against 6 to 8% (bias_supply, ``signoff sim``, schematic). integ2_offset and bias_supply are benches that no row of the locked limits uses, so `signoff run` leaves them out and they are run by `signoff sim`.

OTA2 runs at 10 uA a side with 4 pF of Miller capacitance and OTA1 at 15 uA a side with 6 pF, and the output current sources of both are in strong inversion on a diode of their own, because the noise bench's device breakdown shows the noise held on CB, C3 and CA to come mostly from the OTAs' pairs, nulling resistors, loads and output devices over their closed-loop bandwidth. The trim DAC's unit current doubled with OTA2's pair current, so that the span referred to OTA2's input keeps its value. Against the .ci/run of commit a01ddb1 the estimate fell from 492, 363 and 585 to 399, 303 and 472 nV/rtHz at tt, ss_cold and ff_hot, and the supply current at tt rose from 248.4 to 258.6 uA. The noise that CA and CB hold at ff_hot stays above the plan's budget column (listed, rp3_budget; doc/design_notes.md, Noise).

The whole `.ci/run` of commit 5ec272f took 58 minutes (3457 s) of wall time on 8 cores and ended green. The `.ci/run` of commit fdcc30e, which changes documents alone, took 124 minutes (7465 s) on 8 cores and ended green, with both configurations SIGNOFF PASS and every row of signoff/pritone.toml at the figure of the table above. Its runs counted the same work (211698 accepted timepoints for the ring at tt against about 212000) but summed 51755 s of ngspice time against 23353 s. Each timepoint cost about 2.1 times as much of ngspice time as in the run of 5ec272f, and this run took longer than the 120 minutes at which CI stops a run. On that machine pritone's spec check took 5920 s and its faults check 1502 s, because signoff gave each of the three faults two of the eight cores and the load-length fault reran the model's three corners two at a time (doc/design_notes.md, Run time). The `.ci/run` of commit 19d3fc9, which gives that configuration nine cores so that the three corners run at once, and raises the ring's and the tone's time-outs, took 99 minutes (5930 s) on the same machine and ended green, with both configurations SIGNOFF PASS and the figures of the table above. Every bench counted the same iterations and timepoints as in the run of fdcc30e (16583158 and 4372728 in all), its spec check took 5234 s and its faults check 657 s, and its runs sum 51045 s of ngspice time. scripts/runcost.py now counts every ngspice run, the decks that the model and noise benches write and run included (a deck NAME.sp with its log NAME.log beside it), and prints timepoints, iterations and seconds by bench. In the `.ci/run` of commit 3155898, whose benches are those of 5ec272f but for the seed of the model's transfer sweep, the 169 runs add up to 22805 s of ngspice time (elapsed time of each single-threaded run while the two configurations shared the cores): 6484 s for the three rings, 1349 s for the tone, 9477 s for the 69 trim runs, 500 s for trim_filter, 1287 s for integ2_trim, 1160 s for the model bench (three transfer sweeps with their seeds and three 32-sample rings), 766 s for its fault run, 577 s for the comparator's 20 seeds, 708 s for trimdac, 265 s for reset, 158 s for the noise bench at the three corners, and 75 s for ota_ac, startup and tgate. The `.ci/run` of commit 5ec272f sums 23353 s over 182 runs. That is about 190 minutes on 2 cores, over the budget of 12000 s (listed, run_cost). The one lever of the plan, xtrtol = 7 with every step bounded at 20 ns, cut a trim run's iterations by 37% and its timepoints by half, and the eight-seed set at -40 C ran through, but the whole trim bench at tt then stopped 3 of 63 runs and the ring at ss_cold stopped at 18.08 us, so it is not taken (doc/design_notes.md, Simulator stops). The counts name the rings (28%) and the trims (42%) next. Earlier `.ci/run`s of this change: 3201 s of wall time (commit 0b7444e: the reset bench stopped at ss_cold and the model's transfer sweep failed there), 2632 s (commit 146ff4b: the load-length fault could not be read at tt and ff_hot), 3038 s (commit 3155898: that fault could not be read at ss_cold) and one of commit 05727b7, stopped by hand after a few minutes when a copy showed the same fault unread at ss_cold; each cause is fixed in the next commit (doc/design_notes.md, Model and Simulator stops). The `.ci/run` of commit a01ddb1 took 57 minutes (3398 s).

Not met, and so on the pending list: the plan's budget for the noise held on CA and CB (the noise row itself is met), the run time, the plan's 0.6 mV LSB and the LSB's supply dependence, the later work of the specification (programmable Q, second channel) with its review cases, and the cause of the simulator stops (rv2_cause). Every one of the 60 trim runs and every ring and tone ended in this run. The layout fault (a Metal1 gate pad under the minimum area) is caught by drc. The circuit faults are a nulling resistor drawn ten times wide, caught by OTA1's phase margin (28 to 29 deg), and first-stage loads at a tenth of their length, caught by the model's Q (3.35 at tt and 0.51 at ff_hot, with 4.02 at ss_cold, where the shorter loads still leave gain enough), and the logic fault is a clear raised only once, caught by the self-checking bench.

![32 kHz tone at tt](doc/tone_tt.png)
![ring after release at the three corners](doc/ring.png)
![frequency response, model and transistor tone](doc/response.png)
![distortion against output amplitude](doc/distortion.png)
![noise estimate](doc/noise.png)
![trim search](doc/trim_search.png)
![integ2 layout](doc/integ2_layout.png)

The plots are drawn by scripts/plots.py (matplotlib) from the run folders of the .ci/run of commit 5ec272f that the table comes from.

## Commands

Set up and run the filter's main bench (the tone at the centre frequency, typical corner):

    make all && signoff sim signoff/pritone.toml tone --corner tt

Run the tests, which run `signoff run` whole on every configuration in signoff/ (side by side, each given the machine's cores rounded up to a multiple of its fault count, nine on 8 cores for signoff/pritone.toml, so that its load-length fault reruns the model's three corners at once), print signoff/pending, and sum the ngspice time, iterations and accepted timepoints of every run from its rusage lines (scripts/runcost.py):

    make check

Before those runs it runs scripts/rules.py, scripts/couplings.py and scripts/rails.py. scripts/couplings.py lists every coupling of a clock or logic net of integ2, and of C2's bottom plates onto its top plates, into integ2's sensitive nets beside its p/n twin, and fails while a pair differs by more than 0.05 fF (the DAC's code lines are listed but not bounded, doc/datasheet.md, Layout of integ2). scripts/rails.py prints the resistance of avdd and vss from their pins to the far end of each supply track of the drawn GDS and the drop at integ2's current.

Outside CI, `make crossings` runs the block benches at the crossing corners (doc/crossings.md), `make review` the design-review runs of integ1 settling and the OTA2 tail after done, and `make flow` the calibration logic through the OpenROAD flow into build/flow (the flow bench runs the same script).

.ci/run installs what these need and runs `make check`.

## Tools

The project needs ngspice 45 with d_cosim (Icarus), Icarus Verilog, Python 3 with numpy, scipy and the klayout module (pytest for the tests, matplotlib for the plots), the IHP SG13G2 kit under PDK_ROOT with its KLayout PCells, the OpenROAD flow scripts under FLOW_HOME with openroad, yosys (with its built-in read_slang), klayout and a Python 3 with the yaml module for the flow's helpers (scripts/flow.sh takes $PYTHON_EXE or the first python3 that has it), and `signoff`, the sign-off command of this workplace, which also runs Magic and netgen for the extraction and LVS of integ2. `signoff run` judges every row of signoff/pritone.limits.toml on the benches. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.
