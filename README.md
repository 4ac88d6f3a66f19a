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

RESULTS_PENDING

## Commands

Set up and run the filter's main bench (the tone at the centre frequency, typical corner):

    make all && signoff sim signoff/pritone.toml tone --corner tt

Run the tests, which run `signoff run` whole on every configuration in signoff/ (side by side) and print signoff/pending:

    make check

Outside CI, `make crossings` runs the block benches at the crossing corners (doc/crossings.md) and `make review` the design-review runs of integ1 settling and the OTA2 tail after done.

.ci/run installs what these need and runs `make check`.

## Tools

The project needs ngspice 45 with d_cosim (Icarus), Icarus Verilog, Python 3 with numpy and the klayout module (pytest for the tests, matplotlib for the plots), the IHP SG13G2 kit under PDK_ROOT with its KLayout PCells, and `signoff`, the sign-off command of this workplace, which also runs Magic and netgen for the extraction and LVS of integ2. `signoff run` judges every row of signoff/pritone.limits.toml on the benches. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.
