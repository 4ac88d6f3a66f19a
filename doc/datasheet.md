# Pritone datasheet

Pritone is a fully differential switched-capacitor band-pass biquad for the resonator pick-off of a capacitive MEMS sensor, on IHP SG13G2. It is centred at 32 kHz with a Q of 4 and a peak gain of 12 dB, clocked at 1.024 MHz, and it trims the input offset of its second OTA at power-up. The second integrator (integ2) is drawn and is simulated from its extracted netlist (capacitance only) wherever a bench holds it; the rest is schematic, with estimated wire loads. Every figure below names the run that made it and says which it comes from.

## Operation

While en is low the calibration logic is held in reset, the filter inputs are ignored and both integrators are held at their idle voltages. When en is high and the bias block asserts ready, the logic searches the 6-bit trim code of OTA2 in 16 clock cycles and then releases both integrators in the same phi1 and raises done. The code is held until en falls.

en may rise together with the supplies when both reach 1.08 V within 50 us. With en rising at the start of a 50 us ramp OTA2's trimmed offset is 0.90, -0.27 and 0.27 mV at tt, ss_cold and ff_hot (trim bench with a planted 5 mV, row offset_trimmed_slow_ramp, .ci/run of commit 7e4a2f9, integ2 extracted), so the tt figure is close to the limit. On a 100 us ramp at ss_cold the search ended while avdd was still near 0.82 V and left 4.9 mV (run once at ss_cold on 2026-12-24, schematic, read at V1), because ready's replica of the OTA2 pair does not hold the search back far enough. On slower ramps en must rise only after both supplies are above 1.08 V.

The trim step is a copy of the bias core current into a poly resistor, so the step itself does not follow the supply. Calibrated at 1.08 V with a planted 5 mV and then run at 1.32 V, OTA2's offset is 0.58, 0.20 and 0.49 mV at tt, ss_cold and ff_hot, read 9 to 11 cycles after the move (row offset_trimmed_supply_move, same runs). The bias core current still rises 6 to 8% over that move, and the LSB with it, so a code found near either end of the span moves by more.

## Offset and trim

OTA2's input-referred offset is given as V(wgp) - V(wgn), the differential input of OTA2 that its closed loop holds at the end of integ2's hold phase (phase 2, just before clk rises). The trim benches read it 20 ns before each rising edge of clk and average three cycles, from the second cycle after done, with the code found and again with the DAC forced to code 32 (half unit low), which gives the offset before trim. A planted offset is a threshold shift of OTA2's input pair (delvto of its device on o1p). A threshold shift of +5 mV on that device reads as -5.03 mV before trim at tt (`signoff sim signoff/pritone.toml trim --corner tt --samples 0`, with and without the plant, integ2 extracted) and moves the code found from 31 to 38, against 7.1 LSB expected from the span of 21.9 mV.

The filter's output offset is the differential level that V1 settles to, and is a different figure. It carries integ2's own switch offset, which the open-loop search cannot see, and the C2 top-plate wiring, which scales OTA2's offset by about 1.2 at V1 on the drawn integ2. It is printed by the ring bench (output_offset_mv) and by the whole-filter trim bench (trim_filter).

## Output timing

outp and outn are valid while clk is high, from 160 ns after its rising edge until its falling edge. After the falling edge the outputs step by up to 55 mV while the first integrator takes its next charge. The tone bench at tt (0.6 Vpp differential, `signoff sim signoff/pritone.toml tone --corner tt` of 2026-12-24, integ2 as schematic) settles within 0.6 mV of the held value 154 ns after the rising edge at worst over 50 cycles.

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

## Blocks

| block | file | content |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference with start-up, 10 uA outputs, VCMO and VCMI ladder, ready |
| nocgen | cells/nocgen.spice | non-overlapping phases with early phases, gated comparator clock |
| tgate | cells/tgate.spice | transmission gate, 10 um devices at L = 0.13 um by default |
| ota | cells/ota.spice | two-stage Miller OTA with cascoded NMOS outputs and switched-capacitor CMFB on the tail |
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

integ2 is drawn by scripts/layout_integ2.py from the cell netlists with the kit's PCells: 227.5 um by 528.4 um. The C2 and CB units form one common-centroid array inside a ring of dummy units, the 63 DAC units and the half unit form a common-centroid array, and the OTA2 and comparator input pairs are interdigitated. The comparator's drain and decision nodes are routed as matched pairs between ground shields, because a wiring difference of a few femtofarads there gives the comparator an offset of millivolts (1.3 fF between the decision nodes gave -1.37 mV in the strongarm_offset deck at tt, schematic comparator with the capacitance added, 2026-12-25). Each device row has substrate or well ties at both ends and at least every 32 um.

![integ2 layout](integ2_layout.png)
