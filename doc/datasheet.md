# Pritone datasheet

Pritone is a fully differential switched-capacitor band-pass biquad for the resonator pick-off of a capacitive MEMS sensor, on IHP SG13G2. It is centred at 32 kHz with a Q of 4 and a peak gain of 12 dB, clocked at 1.024 MHz, and it trims the input offset of its second OTA at power-up. The second integrator (integ2) is drawn and is simulated from its extracted netlist (capacitance only) wherever a bench holds it. The rest is schematic, with estimated wire loads. Every figure below names the run that made it and says whether it comes from the schematic, the extracted integ2 or the model.

## Operation

While en is low the calibration logic is held in reset, the filter inputs are ignored and both integrators are held at their idle voltages. When en is high and the bias block asserts ready, the logic searches the 6-bit trim code of OTA2, then releases both integrators in the same phi1 and raises done. The code is held until en falls. The output is the band-pass output V1 of the first integrator, held while clk is high.

### Calibration sequence

| step | clock cycles | time at 1.024 MHz |
|---|---|---|
| ready through the two-stage synchroniser | 2 | 2.0 us |
| reset of both integrators | 1 | 1.0 us |
| 6 bits, MSB first, two cycles a bit | 12 | 11.7 us |
| load of the code and release | 1 | 1.0 us |
| total after ready | 16 | 15.6 us |

In each bit the trial code is applied in phi1 of the first cycle, and OTA2 is cleared by shorting its outputs together and its first-stage outputs together. OTA2 then integrates its residual offset open loop until the comparator strobes at the rise of phi2 in the second cycle, and the decision is registered on the next rising clock edge. During the trials the half-size DAC unit is steered against the trial, and it moves to the other side after the last bit, so that the residue centres on zero. The comparator clock is gated off once the code is loaded.

![trim search](trim_search.png)

The plot shows the search at tt with a planted 5 mV (trim bench, .ci/run of commit 5ec272f, integ2 extracted). The short spikes in the code are instants at which the six trim lines change a little apart. At 20.7 us the bench forces code 32 to read the offset before trim.

### Supplies and enable

avdd and dvdd run from 1.08 to 1.32 V. en may rise together with the supplies when both reach 1.08 V within 50 us. On slower ramps en must rise only after both supplies are above 1.08 V, because on a 100 us ramp at ss_cold the search ended while avdd was still near 0.82 V and left 4.9 mV (run once at ss_cold on 2026-12-24, schematic, read at V1): ready's replica of the OTA2 pair does not hold the search back far enough.

The calibration time counts from en with both supplies at or above 1.08 V. When en rises together with the supplies on a slow ramp, the search waits for ready, so done comes more than 25 us after en on a 50 us ramp, although the trim itself is met there (OTA2 offset after trim, en with a 50 us ramp, Characteristics). A system that raises en with the supplies must therefore wait for done rather than for a fixed time.

The trim step is a copy of the bias core current into a poly resistor, so the step itself does not follow the supply. The bias core is cascoded and its current moves by less than 0.5% from 1.08 to 1.32 V. The LSB still rises 1.9 to 3.1% over that range through the DAC's own copy of the core current, so the correction of a code near either end of the span differs by up to about 1 LSB between the two supplies.

## Offset and trim

OTA2's input-referred offset is given as V(wgp) - V(wgn), the differential input of OTA2 that its closed loop holds at the end of integ2's hold phase (phase 2, just before clk rises). The trim benches read it 20 ns before each rising edge of clk and average three cycles, from the second cycle after done, with the code found and again with the DAC forced to code 32 (half unit low), which gives the offset before trim. A planted offset is a threshold shift of OTA2's input pair (delvto of its device on o1p). A threshold shift of +5 mV on that device moves the code found at tt from 31 to 38, against 7.1 LSB expected from the span (`signoff sim signoff/pritone.toml trim --corner tt --samples 0`, with and without the plant, integ2 extracted, 2026-12-25).

The filter's output offset is the differential level that V1 settles to, and is a different figure. It carries integ2's own switch offset, which the open-loop search cannot see, and the C2 top-plate wiring, which scales OTA2's offset by about 1.2 at V1 on the drawn integ2. It is printed by the ring bench and by the whole-filter trim bench (trim_filter).

## Output timing

outp and outn hold V1 while clk is high and are valid at its falling edge, where the second integrator samples them. With 1 pF on each output they have not settled to within 0.6 mV of that value 160 ns after clk rises at tt and at ss_cold. A circuit that reads them should sample them just before clk falls. After the falling edge the outputs move towards their next value while the first integrator takes its next charge.

## Ports

| port | direction | description |
|---|---|---|
| avdd, vss | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | calibration logic supply, same range |
| inp, inn | input | differential input, common mode at vcm within 50 mV, 0.15 Vpp differential for full-scale output |
| outp, outn | output | band-pass output, common mode at vcm, 0.6 Vpp differential full scale, at most 1 pF each |
| vcm | output | avdd/2 reference for the front end, high impedance, at most 10 pF |
| clk | input | 1.024 MHz, dvdd levels |
| en | input | high: calibrate, then filter; low: logic in reset |
| done | output | calibration finished |
| trim[5:0] | output | trim code found, for test |

The transistor cell `pritone` (cells/pritone.spice) holds the analog part. The calibration logic (rtl/cal.sv) drives it through buffers on dvdd, and each logic signal is buffered again on avdd inside the block that it drives.

## Characteristics

Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors at their worst case), ff_hot (ff, 1.32 V, 85 C, best case). Every transistor figure below comes from the .ci/run of commit 5ec272f on a clean clone (2026-12-26), in which signoff/pritone.toml and signoff/integ2.toml both ended SIGNOFF PASS. "Extracted" means that the bench simulates integ2 from its extracted netlist and the rest as schematic. The model's figures are computed by the model bench from block simulations at the same corner in the same run. Noise figures are estimates.

| figure | limit | tt | ss_cold | ff_hot | margin | netlist | bench |
|---|---|---|---|---|---|---|---|
| centre frequency, ring after a step, corrected for Q (kHz) | 31.36 to 32.64 | 31.99 | 32.00 | 31.99 | 0.63 kHz | extracted | ring |
| Q, ring of the model | 3.6 to 4.4 | 4.02 | 4.02 | 4.02 | 0.38 | model | model |
| Q of the transistor ring, printed | | 4.02 | 4.02 | 4.02 | | extracted | ring |
| model centre frequency against the transistors' (%) | -1 to 1 | 0.01 | 0.01 | 0.01 | 0.99% | model | model |
| THD at 0.6 Vpp differential output, 32 kHz (dBc) | at most -55, stretch -65 at tt | -112.0 | -113.7 | -116.0 | 57.0 dB | model | model |
| THD of the transistor tone with the filter's ring fitted out, printed (dBc) | | -102.1 | | | | extracted | tone |
| input-referred noise at 32 kHz, estimate (nV/rtHz) | at most 500, stretch 300 | 399 | 303 | 472 | 28 nV/rtHz; stretch missed | estimate | noise |
| gain at 32 kHz for 0.6 Vpp output (dB) | 11 to 13, tt | 12.07 | | | 0.93 dB | extracted | tone |
| supply current while filtering (uA) | at most 280, tt | 258.6 | | | 21.4 uA | extracted | tone |
| OTA2 offset after trim, 20 seeds at 1.08 V each at -40, 27, 85 C, planted 5 mV (mV) | -1 to 1 | | | | -0.42 to 0.22 at -40 C, -0.45 to 0.24 at 27 C, -0.30 to 0.33 at 85 C; 0.55 mV | extracted | trim |
| OTA2 offset before trim, same runs, printed (mV) | | | | | -5.67 to -4.10 | extracted | trim |
| calibration time from en with both supplies at or above 1.08 V, run with en at the start of a 2 us ramp (us) | at most 25 | 16.6 | 16.6 | 16.6 | 8.4 us | extracted | trim |
| trim span, mid code to code 0 and to code 63 (mV) | at least 16 | 22.3 | 20.7 | 22.0 | 4.7 mV | schematic | trimdac |
| trim span of the drawn integ2 alone, input-referred (mV) | at least 16 | 21.9 | 20.7 | 21.2 | 4.7 mV | extracted | integ2_trim |
| OTA1 unity-gain bandwidth (MHz) | at least 5 | 8.5 | 13.2 | 6.9 | 1.9 MHz | schematic | ota_ac |
| OTA2 unity-gain bandwidth (MHz) | at least 5 | 10.8 | 18.3 | 8.5 | 3.5 MHz | schematic | ota_ac |
| OTA1 differential phase margin (deg) | at least 60 | 77.9 | 89.2 | 67.1 | 7.1 deg | schematic | ota_ac |
| OTA2 differential phase margin (deg) | at least 60 | 88.0 | 97.4 | 77.0 | 17.0 deg | schematic | ota_ac |
| OTA1, OTA2 common-mode phase margin (deg) | at least 45 | 75.8, 82.0 | 80.2, 91.0 | 72.1, 79.1 | 27.1 deg | schematic | ota_ac |
| switch residue, rising and falling steps (%) | at most 0.05 | 8.5e-6, 4.7e-6 | 2.9e-6, 2.9e-6 | 2.6e-5, 4.3e-5 | met | schematic | tgate |
| bias start-up to 2% (us) | at most 10 | 2.02 | 2.05 | 2.01 | 7.9 us | schematic | startup |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met | RTL | logic |
| setup and hold slack of the routed logic, slow and fast library corners (ns) | at least 0 | | | | 4.280, 0.341 slow; 4.586, 0.113 fast | routed | flow |
| routing violations | 0 | 0 | | | met | routed | flow |
| VCMO shift in reset with 20 mV on OTA1 (mV) | at most 5 (own row) | 0.045 | 0.074 | 0.020 | 4.9 mV | extracted | reset |
| OTA2 offset after trim with integ1 in place (mV) | -1 to 1 (own row) | 0.21 | -0.28 | 0.20 | 0.72 mV | extracted | trim_filter |
| OTA2 offset after trim, en with a 50 us ramp (mV) | -1 to 1 (own row) | 0.23 | -0.26 | 0.20 | 0.74 mV | extracted | trim |
| OTA2 offset after trim at 1.08 V, then avdd at 1.32 V (mV) | -1 to 1 (own row) | 0.27 | -0.12 | 0.20 | 0.73 mV | extracted | trim |
| trim span, 20 seeds at tt (mV) | at least 16 (own rows) | 19.04 to 24.39 | | | 3.04 mV | schematic | trimdac |
| trim step across codes 15, 31 and 47, 20 seeds at tt (LSB) | 0.5 to 1.5 (own rows) | 0.81 to 1.10, 0.77 to 1.07, 0.81 to 1.10 | | | 0.23 LSB | schematic | trimdac |
| filter output offset, ring and whole-filter trim, printed (mV) | | -0.20, 0.55 | -0.17, -0.01 | -0.21, 0.49 | | extracted | ring, trim_filter |
| comparator offset, sigma of 20 seeds, printed (mV) | | 2.21 | | | | schematic | strongarm_offset |
| integ2 DRC, LVS | 0 errors, match | | | | 0 errors, 241 devices match uniquely | layout | signoff/integ2.toml |
| clock and logic couplings into integ2's sensitive nets, p side against n side | within 0.05 fF (own gate) | | | | 0 of 284 pairs over, worst 0.049 fF | extracted | scripts/couplings.py |
| integ2 alone at code 32: offset referred to V1, OTA2's output common mode against VCMO, supply current at the corner's supply (mV, mV, uA) | printed | -0.17, -9.1, 122 | | -0.19, -29.3, 174 | | extracted | integ2_offset (``signoff sim signoff/integ2.toml``, commit 3155898) |
| bias core current from 1.08 to 1.32 V (%) | printed | +0.39 | +0.40 | +0.38 | | schematic | bias_supply (``signoff sim``) |

Every one of the 60 trim runs, every ring and the tone end. Before integ2 was redrawn and the bias core cascoded, three trim runs stopped in ngspice with "timestep too small", whose cause is not fixed (design notes, Simulator stops); in the first .ci/run with the present OTAs the reset bench stopped at ss_cold, and it now bounds its steps at 10 ns.

![ring after release at the three corners](ring.png)

![32 kHz tone at tt](tone_tt.png)

## Model

The model (model/biquad.py) is the filter's pair of difference equations, one sample a clock period, written as charge conservation on each integrator's virtual ground:

    phi1:  CB (x2' - V2') + C2 x2' + C2 V1  = CB (x2 - V2) + C2 n_c2
    phi2:  CA (x1' - V1') + (Cin + Cd + C3) x1'
                        = CA (x1 - V1) - Cin (vin + n_cin) + Cd (V1 - n_cd) + C3 (V2' - n_c3)

The capacitor units come from scripts/capunits.py, which also types out the arrays. x1 and x2 are the virtual-ground voltages that each OTA needs for its output, taken from its static transfer. The model bench finds that transfer for both OTAs at the corner by a dc sweep of each OTA with its loads in its integrating configuration, with the output walked across +-0.45 V differential by slow servos (model/ota_transfer.sp). Beyond the swept range an OTA saturates. Q and f0 come from the model's ring after a 50 mV input step, and THD from a 32-period coherent record at 0.6 Vpp differential output, harmonics 2 to 5. The model bench also runs a 32-sample transistor ring of the whole filter with integ2 extracted, whose f0 is the reference of f0_error_pct.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Q | 4.020 | 4.021 | 4.019 |
| f0 (kHz) | 31.994 | 31.995 | 31.994 |
| f0 of the model's 32-sample transistor ring (kHz) | 31.990 | 31.993 | 31.989 |
| f0 error (%) | 0.01 | 0.01 | 0.01 |
| THD at 0.6 Vpp (dBc) | -112.0 | -113.7 | -116.0 |
| OTA1, OTA2 gain at zero output, from the dc sweep (dB) | 82.9, 81.4 | 85.0, 83.8 | 81.0, 78.8 |

The 32-sample transistor ring is the start of the ring bench's own record (the same deck, the same largest step), and its f0 lies within 0.02% of the 250-sample ring at every corner (31.990 against 31.989, 31.993 against 31.999, 31.989 against 31.989 kHz). It takes 379 to 386 s of ngspice time and 59000 timepoints a corner, against 2127 s and 212000 for the ring bench at tt. The sweep's first point is found at 27 C on the corner's models and supply and walked to the corner's temperature in steps of at most 25 C, each operating point seeding the next, because at ss_cold ngspice does not find it from scratch (design notes, Model).

The model carries only the OTAs' static transfer as a nonlinearity, so its THD is far below the transistors'. The transfer is taken with each OTA's output common mode held at VCMO by the sweep's servo. In the filter V1's common mode sits within 9 mV of VCMO at tt (copies of the whole-filter trim, 2026-12-25). The tone bench at tt gives -102.1 dBc with the filter's own ring fitted out, which is the switches' and settling's share as well.

![frequency response](response.png)

![distortion against output amplitude](distortion.png)

## Noise estimate

ngspice has no periodic noise analysis, so the input-referred noise is an estimate. For each clock phase, ngspice .noise on that phase's equivalent circuit (benches/noise_phase1.sp, noise_phase2.sp: integ1 and the extracted integ2 with their switches held on or off at dc, both OTAs in their phase configuration, the kit's capacitors) gives the mean square held on each sampling capacitor at the end of the phase, integrated from 10 kHz to 100 GHz. These drive the difference equations as white discrete sources, and an 8192-sample record (seed 1) gives the output PSD, which is divided by the filter's response and averaged over the five bins within 4 kHz of 32 kHz. OTA flicker noise at 32 kHz is added as a continuous term. The method follows M. Rashtian, A. M. A. Hemmatyar and O. Hashemipour, "A new simple method for analysing of thermal noise in switched-capacitor filters", International Journal of Electronics, 2012, Section 2, with the difference equations derived from charge conservation (Section 3's Equation (3) is printed with C1/(C1+C2) as the coefficient of the previous output, where charge conservation gives C2/(C1+C2)).

| source | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin, end of phi1 (uV^2) | 4044 | 3220 | 4755 |
| Cd, end of phi1 (uV^2) | 23811 | 15054 | 31202 |
| C3, end of phi1 (uV^2) | 10892 | 5498 | 14782 |
| CA, end of phi2 (uV^2) | 951 | 480 | 1379 |
| C2, end of phi2 (uV^2) | 4511 | 3159 | 5755 |
| CB, end of phi1 (uV^2) | 742 | 435 | 1089 |
| OTA1 and OTA2 flicker at 32 kHz, input-referred (nV/rtHz) | 49, 26 | 44, 23 | 53, 28 |
| input-referred at 32 kHz, record (nV/rtHz) | 399 | 303 | 472 |
| input-referred at 32 kHz, closed form (nV/rtHz) | 386 | 290 | 457 |

The record scatters by about 5% (one standard deviation over seeds) about the closed form of the same sources, which the bench prints beside it. The estimate meets the 500 nV/rtHz limit at every corner, with 28 nV/rtHz to spare at ff_hot, and misses the 300 nV/rtHz stretch goal. The bench runs each held source's .noise with a points-per-summary argument, sums each device's output density squared over the band, and groups the devices of each integrator; a summary that is missing, cannot be read or whose parts do not add up to the total within 2% fails the bench. At ff_hot, the groups above 1% of each held source (percent of its mean square):

| held on | groups |
|---|---|
| Cin | integ1 switches 99.4 |
| Cd | integ1 switches 69.9, OTA1 pair 10.0, OTA1 nulling resistors and Miller capacitors 6.7, OTA1 loads 5.7, OTA1 output stage 4.7, integ2 switches 2.2 |
| C3 | OTA2 pair 30.8, integ1 switches 25.4, OTA2 nulling resistors and Miller capacitors 12.3, OTA2 loads 11.5, OTA2 output stage 9.9, trim DAC 5.9, integ2 switches 1.7 |
| CA | OTA1 pair 36.3, OTA1 nulling resistors and Miller capacitors 18.6, OTA1 loads 17.3, integ1 switches 14.4, OTA1 output stage 12.9 |
| C2 | integ2 switches 99.6 |
| CB | OTA2 pair 33.5, OTA2 nulling resistors and Miller capacitors 12.7, OTA2 loads 12.1, OTA2 output stage 11.1, integ2 switches 11.1, trim DAC 6.2, OTA1 pair 4.5, integ1 switches 3.7, OTA1 loads 1.8, OTA1 nulling resistors 1.8, OTA1 output stage 1.1 |

The output stage is the drive and cascode devices with their current sources. CA and CB together give 69% of the closed form at ff_hot, C3 18% and the flicker term 1.7%. Each block's static avdd current, from ammeters in the phase decks with the phases held (mean of the two phases): bias 27.7, integ1 104.1 and integ2 120.8 uA at tt (18.4, 64.6 and 76.9 uA at ss_cold), which leaves about 6 uA of the 258.6 uA that the tone draws for the clock generator, the logic and the switching.

![noise estimate](noise.png)

## Calibration logic layout

The calibration logic (rtl/cal.sv) is placed and routed by the stock OpenROAD flow of the IHP SG13G2 platform (scripts/flow.sh, `make flow`) with the settings in flow/config.mk and the constraints in flow/constraint.sdc. The clock is 1.024 MHz. Every output must settle within 5 ns of the clock edge at the registers, and en, ready and cmp are bounded to 10 ns from pin to register, because they have no phase relation to clk. The routed block is timed after extraction at the slow library corner (1.08 V, 125 C) and at the fast one (1.32 V, -40 C), one corner at a time, with a 5% early and late derate on cells and nets. It holds 111 cells, 23 of them flip-flops, on a die of 117.8 um by 117.8 um. The flow's own DRC deck was not run in the bench. Run once by hand it reports 15 density errors of the whole die, which fill would address and which no row judges.

## Blocks

| block | file | content |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference with a cascoded core and start-up, 10 uA outputs, VCMO and VCMI ladder, ready |
| nocgen | cells/nocgen.spice | non-overlapping phases with early phases, gated comparator clock |
| tgate | cells/tgate.spice | transmission gate, 10 um devices at L = 0.13 um by default |
| ota | cells/ota.spice | two-stage Miller OTA with cascoded NMOS outputs and switched-capacitor CMFB on the tail; OTA2 at 10 uA a side and 4 pF, OTA1 at 15 uA a side and 6 pF (sizes set in cells/integ1.spice), output current sources in strong inversion |
| trimdac | cells/trimdac.spice | 63 unit PMOS sources and a half unit, steered per bit to the OTA2 first stage |
| strongarm | cells/strongarm.spice | PMOS-input StrongARM latch with SR latch |
| integ1, integ2 | cells/integ1.spice, cells/integ2.spice | the two integrators with their switches, reset and calibration switches |
| capa1, capa2 | cells/capa1.spice, cells/capa2.spice | unit capacitor arrays, typed out by scripts/capunits.py |

| capacitor | units of 250 fF | value per side |
|---|---|---|
| Cin | 8 | 2.00 pF |
| Cd | 2 | 0.50 pF |
| C3 | 9 | 2.25 pF |
| CA | 42 | 10.50 pF |
| C2 | 7 | 1.75 pF |
| CB | 40 | 10.00 pF |

With ideal ratios these give 31.997 kHz and a Q of 4.02.

## Layout of integ2

integ2 is drawn by scripts/layout_integ2.py from the cell netlists with the kit's PCells: 248.7 um by 647.9 um. The C2 and CB units form one common-centroid array inside a ring of dummy units, the 63 DAC units and the half unit form a common-centroid array, and the OTA2 and comparator input pairs are interdigitated. Every other device with a p/n twin sits beside its twin, the p one drawn flipped, and a switch across a pair (the clear gates) is drawn as two halves facing each other, so that each side sees the same neighbours. Every p/n net and OTA2's CMFB nodes run on Metal3 tracks and Metal4 trunks between vss shields, the two partners side by side and swapping order from channel to channel. The two sides of OTA2's virtual ground (wg, c2t and cbt) have a shield between the partners as well, because a capacitance between them counts twice against C2 in OTA2's noise gain. Each device row has substrate or well ties at both ends and at least every 32 um.

The couplings of integ2's clock and logic nets (and of C2's bottom plates onto its top plates) into o1, wg, c2t, c2b, v2, cmref, cmfb and the comparator's nodes are listed from Magic's extraction by scripts/couplings.py, which `make check` runs. Every pair matches its twin within 0.05 fF (284 pairs, worst 0.049 fF). The DAC's code lines are listed but not bounded, because they change only in the cycle that sets clr and the clear that follows shorts o1 and v2 (their largest difference is 0.043 fF). Couplings into a net without a twin are listed alone. The largest are cmpclk into the comparator's source (3.1 fF) and phi1 and phi1b into cmref (2.7 and 1.2 fF), which come from the switches' own gates.

avdd and vss enter on 5 um Metal4 trunks with pins at their lower ends and feed 1.2 um Metal3 tracks in every channel. scripts/rails.py (`make rails`) measures from the drawn GDS 22.3 ohm from the avdd pin to the far end of its farthest track and 24.6 ohm for vss, with the kit's typical sheet and via resistances. If integ2's whole current flowed to that far end (174 uA, integ2_offset at ff_hot, commit 3155898) the static drop would be 3.9 and 4.3 mV (rails.py with --current-ua 174, run by hand); `make rails` still prints the drop at its default of 155 uA, the current of the OTA2 before this one. Every figure of this section is from the .ci/run of commit 5ec272f, from the drawn or extracted layout, but for that current.

![integ2 layout](integ2_layout.png)

The plots are drawn by scripts/plots.py from the run folders of the .ci/run named above (waveforms, the model's transfer records and the noise bench's printed sources).
