# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic, in the run named.

## OTA

- The CMFB first acted on the first-stage load gates and gave positive common-mode feedback, because the two inverting stages and the non-inverting capacitive sense add up to a positive loop. It now steers half of the tail current through an NMOS into a PMOS mirror (ota_ac, pm_cm1_deg 81.6 at tt).
- A plain two-stage OTA reached only about 62 dB, because NMOS gm/gds at low Vds is 20 to 50 in this kit. An NMOS cascode in the output stage, L = 8 um loads and L = 4 um output sources bring it to 78 to 83 dB (ota_ac, all three corners).
- The unity-gain bandwidth was 5.9 MHz at tt with a 2.5 pF Miller capacitor. With 2 pF, a 20 um output driver and a 12 kohm nulling resistor it is 8.4 MHz (ota_ac, tt).
- In the ota_ac bench a 1e12 ohm input bias resistor let the pair's gate leakage (about 0.1 nA) pull the inputs off VCMI and rail the outputs. The bias resistor is 1e8 ohm, which puts its pole near 100 Hz.
- With the trim DAC at mid code, the half-LSB imbalance saturated OTA2 in the open-loop bench and gain2_db read 64 dB. A slow differential servo through the input bias resistors now nulls it.

## Trim DAC

- The LSB came out 25% high because the NMOS mirror into the unit diode saw 0.25 V against 0.8 V of drain voltage. A cascode with a stacked-diode bias fixes it.
- A scaled NMOS return-sink mirror ran 67% high at ss_cold and lowered the LSB there by 13%. It is rebuilt from 32 PMOS unit copies into a 1:1 NMOS mirror.
- The trimdac bench's operating point with a behavioural unity feedback failed at ss_cold (gmin and source stepping both failed). The bench now sweeps the open-loop input by .dc in 10 uV steps.
- The step voltage was a resistor fraction of avdd, so the step followed the supply: the LSB was 0.54 to 0.71 mV over the corners, and a code found at one supply was wrong at another. The step is now a PMOS copy of the bias core current (mirrored from pbias) into an rhigh resistor, 2 um by 4.8 um. The core current is a gate-source difference over rppd and rhigh falls with temperature, so the step follows neither the supply nor, to first order, the temperature. Span 22.5, 19.9 and 22.9 mV and LSB 0.709, 0.628 and 0.720 mV at tt, ss_cold and ff_hot (`signoff sim signoff/pritone.toml trimdac`, schematic). The plan's 0.6 mV LSB and its 18 mV span cannot both hold at every corner, because together they need the span within 18 to 19 mV; the span was kept.
- With the step from the bias core the trim still follows avdd. The own row offset_trimmed_supply_move (calibrate at 1.08 V with the planted 5 mV, avdd to 1.32 V after done) misses on the schematic too: 1.16 mV at tt and 1.09 mV at ss_cold (`signoff sim signoff/pritone.toml trim --schematic --samples 0`, 2026-12-24), against 1.72 and 2.36 mV with integ2 extracted. At ss_cold the trimdac bench gives a span of 19.95 mV at 1.08 V and 21.99 mV at 1.32 V (run folder copies with vdd changed, schematic), 10% more; over the 7 codes from mid code to the planted offset that is about 0.45 mV, so the DAC alone does not account for the 1.3 mV shift of the trimmed offset. Cause not found.
- The trimdac bench gave each code its own OTA2 and DAC, so under mismatch a step between two codes carried the offsets of two OTAs. One OTA2 and one DAC now serve every code, stepped by alter inside the run, and each code's crossing is found by a coarse sweep and a 5 uV sweep around it (35 s a corner instead of 75 s).

## Estimated wire loads

- The ota cell held five plain wire capacitors and the trimdac cell five more, which LVS refuses in a drawn block. They are removed from both cells, and integ1 now carries OTA1's share at its own level (70 fF on each output, 10 fF on each first-stage output). OTA1's 10 fF tail estimate is dropped, since the tail node sits inside the cell. integ2 carries no estimate: its loads come from its extraction.

## Bias

- The first core ran in moderate inversion and gave 17 uA instead of 10 uA. The core resistor went from 13 to 21 kohm.
- The current detector for ready tripped at 21% of the final current with its resistor at four times the core resistor, and at 1.5 times it never tripped, so the start-up device stayed on. At 2.5 times it trips at 41 to 48%.
- A replica tail mirrored from the core let ready rise at 0.70 V on a 200 us ramp at ss_cold, because at reduced current the tail saturates at about 80 mV. A narrow tail with its own mirror, at twice the OTA2 tail's saturation voltage and passing 3/4 of its current, moves this to 0.73 V (startup, ss_cold). Only partly fixed, see the design review.
- The bias current moves about 3.5% per 100 mV of supply and 4% per 100 mV of drain voltage, because the kit's output conductance stays high even at L = 8 um. The next entry cascodes the core.
- The core current rose 6.8, 7.9 and 6.0% from 1.08 to 1.32 V at tt, ss_cold and ff_hot (bias_supply), and the trim LSB with it by 8.3, 10.2 and 6.7% (trimdac at 1.08 and 1.32 V). Most of it came through the drain of mn2, the degenerated device, and not through the PMOS mirror. With ideal cascode gate voltages (operating points of the bias cell at both supplies, as in bias_supply) a cascode on the mirror alone left 6.3 and 7.2% at tt and ss_cold, and one on mn2 alone 0.9 and 1.2%. Both sides are cascoded now. The n cascodes take their gate from a diode stacked on mn1. The p cascodes take theirs from an mp4 replica at twice its length in triode under a small cascode replica, because a plain long diode tracked the corners so poorly that mp4c went into triode at ff_hot. The core resistor went from 80 to 73 squares to keep 4.3 uA per branch at tt and 1.2 V. pbias is now its own mp4-sized diode, fed by a cascoded copy of the left branch, so the DAC's step source still mirrors a diode at the core current. The core current moves 0.39, 0.40 and 0.38% over the range, and the LSB 2.4, 3.1 and 1.9% (`signoff sim signoff/pritone.toml bias_supply` and `trimdac --at vdd=... --at dvdd=...`, schematic). The rest of the LSB change is in the DAC and its copy of pbias: with ideal OTA2 and DAC bias currents the ss_cold LSB still moves 2.8% (copies of the trimdac runs with 6.6 uA sources). At 1.08 V and ss_cold every current source and cascode of the core keeps at least 42 mV above its saturation voltage (mn2c the least). The tightest device at any corner is mp4c at ff_hot, 34 mV at 1.08 V and 16 mV at 1.32 V, where mp4 and mp4c share mp4's 0.53 V of gate voltage. The block draws 9 uA more at tt (27.7 against 18.7 uA, startup).
- The first cascoded core did not start on the fast ramp at ss_cold (0.7 nA after 20 us, startup). With the core off, the cascode gate rose with avdd and held both p cascodes off while pcore floated low, so the detector's copy of pcore read a current that was not there and turned the start-up off. The start-up now pulls the cascode gate as well. The detector's p side copies pbias instead, which carries the left branch's current only, because with a copy of pcore detect tripped at 15% of the final current on the slow ramp, where the right branch runs ahead of the left. Start-up settles in 2.02, 2.05 and 2.01 us at tt, ss_cold and ff_hot, and on the 200 us ramp ready rises at 0.670, 0.759 and 0.634 V against 0.599, 0.729 and 0.576 V before.

## Clock generator and comparator

- The early-to-late delay was 6.6 ns at tt, because the minimum-size drivers ahead of each RC delay were as resistive as the resistor. Stronger drivers and a shorter resistor give 3.7 ns (nocgen, tt).
- The comparator's offset sigma was 3.95 mV with a 2 um by 0.8 um pair. A 3 um by 1 um pair and larger latch devices give 2.2 mV (20 seeds at tt, a bench outside the configuration).
- One comparator offset sample read a false -6 mV, from the SR latch's power-up state at the first strobe. The offset deck now holds -20 mV for two cycles first.

## Calibration logic

- An adc_bridge with different in_low and in_high passes an unknown state at each clock edge, and Verilog counts 0 to x and x to 1 as two rising edges. Every bridge now uses one threshold at dvdd/2.
- In the whole run of 2026-12-24 the planted fault clear_once was not counted as caught: the self-checking bench printed each miss as an 'error:' line, which signoff reads as a bench that could not run, so logic_bench gave no value instead of a failure count. The misses are now printed as 'miss:' lines; `signoff sim ... logic` on a patched copy then reads failures = 2602.

## Integrators and whole filter

- A series switch on the output plate of CA or CB, as the reset first had it, would sit at mid-swing, where a 10 um gate has about 18 kohm at ss_cold, inside the feedback loop. The feedback is broken at the virtual ground instead, where a 20 um NMOS has about 150 ohm. Found by hand calculation, not in a run.
- The whole filter took 11.7 s of CPU per clock cycle at tt with gear, reltol = 1e-4 and a 5 ns step (30 us run). Device evaluation is 88% of the time, with about 500 PSP devices. With reltol = 1e-3 and a 50 ns step it is 7.1 s per cycle at ss_cold (toneshort, 30 us, the first whole-filter deck).
- With the default trapezoidal method the whole filter stopped at 0.87 us at ss_cold with "timestep too small". Gear integration runs.
- With gear and reltol = 1e-3, a trim run at ss_cold on a 50 us supply ramp stopped at 45.47 us with "timestep too small", the same with itl4 = 50 or maxord = 2. With reltol = 5e-4 it runs (trimmed offset 0.04 mV), so every whole-filter bench uses 5e-4.

## Calibration on slow supply ramps

- With en rising with the supplies, a 200 us ramp at ss_cold ends the search at avdd = 0.82 V and leaves about 8 mV after trim, and a 100 us ramp leaves 4.9 mV (code 48). Ramps of 20 and 50 us trim to within 0.05 mV. Ready's replica of the OTA2 pair does not hold the search back far enough. The datasheet first allowed en to rise with the supplies on ramps of up to 50 us, from the ss_cold runs alone. The row offset_trimmed_slow_ramp (50 us ramp, every corner) then missed at tt (1.88 mV, code 42 against 39 on a 2 us ramp) and at ff_hot (1.49 mV) in the whole run of 2026-12-24, so the datasheet now allows it only on ramps of up to 2 us. Not fixed: ready needs a supply detector that trips near 1.0 V at every corner, or the search a later start.
- In the first whole run, 2 of the 20 trim seeds at -40 C stopped at about 0.7 us of the supply ramp with "timestep too small" (reltol = 5e-4). With abstol = 1e-10 and vntol = 1e-5 both run through the ramp, and the whole-filter benches use those.
- In the next whole run, seed 11 at -40 C stopped the same way at 0.716 us (avdd near 0.39 V, "cause unrecorded"). From the last accepted point no step, however short, converged, which suggested a node with no capacitance rather than a fast edge. A 0.8 us copy of that run passed with cshunt = 1e-16 (0.1 fF on every node, against wire loads of 10 fF and more) under every perturbation that had moved the failure before (rshunt, itl4, maxord, gmin, maximum step, a latch resized), while each of those alone either failed or passed by chance. Seed 8 at 85 C had stopped the same way at 15.17 us, during the search; its copy with cshunt runs through and trims to 0.035 mV. The whole-filter benches use cshunt = 1e-16. This did not remove the cause: in the next whole run (.ci/run of 2026-12-24) seed 11 at 27 C, which had run through before, stopped the same way at 13.70 us, 30 ns after a clock rise while the late phase 1 rises, with no event of the logic near it. The node or device behind it is not found yet; the row offset_trimmed stays pending with that seed.

## Drawn integ2

- The first integ2_trim deck started from DC supplies. At ss_cold and at ss with res and cap bcs the bias core found no operating point (node xbias.nbias) at codes 0 and 63, or stopped later at that node, so the row had no value (crossings, schematic and extracted alike). The deck now ramps its supplies from zero as the filter benches do, so the core starts through its start-up circuit: 24.15 mV at ss_cold, extracted (`signoff sim signoff/integ2.toml integ2_trim --corner ss_cold`).
- The span of the drawn integ2 read 27.7 mV extracted against 22.5 mV on the schematic at tt. The C2 top plates carry 0.37 and 0.41 pF of wiring, which switches between VCMI and the virtual ground with C2, so an offset moves 22% more charge than the same V1 does. The figure is referred to V1 and includes this. Not changed: the wiring is a channel-routed first cut.
- With the extracted integ2 a whole-filter run took 2.8 times the CPU per Newton iteration of the schematic one (trim, tt, 1.08 V, -40 C: 94047 iterations in 1061 s against 117426 in 473 s, with about 11 and 7 runs sharing the 8 cores). The 3011 coupling capacitors make the matrix denser. KLU solves a 6 us copy of that run in 75 s of transient time against 114 s with the default solver, with the same timepoints, so every whole-filter deck and integ2_trim use it.
- The benches simulate build/extracted/integ2_sim.spice, which scripts/simnetlist.py writes from Magic's extraction: parallel fingers of one width merged into one device with ng fingers, the 50 shorted dummy capacitors dropped, and the 2411 wiring capacitors under 0.5 fF (1.6% of the 9.71 pF) dropped. A 6 us trim copy took 45.9 s of transient time against 73.2 s, with 18212 against 18464 iterations. A first version merged the fingers into one wider device without ng. That lost the narrow-width behaviour of the 1 um DAC units: integ2_trim read 11.65 mV against 27.7 mV, and the trim runs ended far off (-56 mV on the slow ramp). With ng it reads 27.64 mV (integ2_trim at tt), and the trim at tt gives code 37 and -0.34 mV as the unmerged netlist did (code 37, -0.39 mV).
- The first simulation netlist dropped clock couplings under 0.5 fF along with the rest, and its merged devices took the junction areas of their first finger's drain and source, which moved v2p's junction area by +19.5%, vcmo's by +36% and c2bp's and c2bn's by -22%. scripts/simnetlist.py now keeps every wiring capacitor from a switching net into a sensitive net at any size. The switching nets are integ2's clock and logic ports (phi1 to phi2eb, cmpclk, cmp, rst, clr, half, trim0 to trim5) and every net that a transistor gated by one of them ties to a rail or to another switching net, which gives the gate drivers, their stack nodes, the DAC's bit buffers and the comparator's clock inverter. The comparator's latch and output buffers are reached from cmp, as the gates of transistors that tie a switching net to a rail. The sensitive nets are o1, wg, c2t, c2b and v2 of both sides, OTA2's cmref, and the comparator's source, drain and decision nodes. C2's bottom plates count as aggressors onto its top plates. Junction area and perimeter are summed per net over the fingers, since a finger's drain and source can swap. On the extraction of commit 26adbd2 it keeps 1073 of the 3010 wiring capacitors (484 of them under 0.5 fF) and drops 123 of 9869 fF, and every net's junction area and perimeter equal Magic's. integ2_trim at tt reads a span of 21.915 mV against 21.916 mV with the first netlist, with 148848 against 149438 iterations and 232 against 217 s of transient time.
- scripts/couplings.py lists the same couplings from Magic's extraction, each beside its p/n twin, and `make check` fails while a pair differs by more than 0.05 fF. On the extraction of commit 26adbd2, 55 of 252 pairs differ by more than that. The worst is C2's crossed plates (c2bp to c2tn 90.3 fF against c2bn to c2tp 16.0 fF, 74.3 fF apart), followed by p1g into c2bp and c2bn (28.9 against 1.9 fF) and the same-side plates (80.0 against 105.7 fF). phi1 into OTA2's cmref (29.6 fF) has no twin and is listed apart.
- On the extracted integ2 the search ends about 1 LSB low at tt and 1.2 V: code 30 with no planted offset, where the untrimmed offset is +0.52 mV, leaving -0.63 mV, and code 37 with the planted 5 mV, leaving -0.42 mV (V1-referred). The schematic leaves -0.008 mV at code 38. At -40 C and 1.08 V seven seeds trimmed within 0.22 mV. The wiring of the two sides is not balanced (o1p 299 and o1n 276 fF, v2p 968 and v2n 1001 fF, c2tp 368 and c2tn 413 fF), which was the suspected cause; the next note tests it.
- A routing with every p/n pair of integ2 on adjacent Metal3 tracks and Metal4 trunks of the same span between vss shields was drawn on 2026-12-24 in the working tree, checked there and then reverted: 0 DRC errors, LVS match, scripts/rules.py clean, `signoff run signoff/integ2.toml` SIGNOFF PASS. Each pair's extracted wiring then matched within 2.5%, and cmpclk coupled 0.05 fF into each of o1p and o1n, against 11.7 and 0 fF. With it the tt trim (`signoff sim signoff/pritone.toml trim --corner tt --samples 0`, extracted) found code 38, as the schematic does, against 37, but left +0.49 mV against -0.42 mV. The supply-move case left 2.15 mV against 1.72 mV and the 50 us ramp 2.43 against 2.19 mV. The routing cost 13% of area and 32% more wiring capacitance: the C2 top plates carry 0.51 pF each, the drawn span rose to 30.96 mV at tt, and o1p to o1n coupling rose from 80 to 169 fF, a differential load on OTA2's first stage that no bench of the extracted integ2 checks yet. It is not taken: it was not run over the 60 trim seeds, and it does not mend the supply-move or slow-ramp misses.
- The search's bias came from the comparator. Its drain nodes carried 91.5 and 107.0 fF of extracted wiring, and in the strongarm_offset deck (tt, schematic comparator) that imbalance put the offset outside the deck's 16 mV range, while 1.3 fF between the decision nodes alone gave -1.37 mV. Divided by OTA2's open-loop gain at the strobe (30 to 48) this is several tenths of a millivolt at the input, about half an LSB. Checked on copies of the tt trim run (extracted integ2, planted 5 mV, 2026-12-25): with the comparator's internal wiring capacitors removed the search found code 38 and left +0.40 mV against code 37 and -0.34 mV. Removing every clock coupling into the p/n pairs (15 capacitors, 143 fF) left code 37, and so did shielding cmpclk from o1p (11.7 fF), so neither was the cause. scripts/layout_integ2.py now routes the comparator's drain and decision pairs as matched pairs between vss shields: drains 118.3 and 118.5 fF, decisions 92.0 and 91.4 fF, area +0.5% (120187 um2). `signoff run signoff/integ2.toml` passed with it (DRC, LVS, spans 27.68, 24.15 and 28.79 mV). Over the 60 trim seeds (.ci/run of 2026-12-25) the trimmed offsets moved from -0.84 to 0.41 mV to -0.21 to 1.17 mV, so they now centre near +0.3 mV: a second bias of the other sign, which the comparator's had hidden. Its cause is not found.
- The redraw first routed every p/n net of integ2 as a pair between vss shields, with the twin devices still placed in name order within their rows. That left p1eg into c2tp at 0.657 fF against 0.047 fF into c2tn, the clear lines 0.53 fF apart on o1 and v2, and 0.4 fF between the two sides of the comparator's latch (Magic's extraction, listed by scripts/couplings.py), because each twin faced different neighbours and the clear gates' two fingers put v2n on both outer strips. Twin devices now sit side by side with the p one flipped, a switch across a pair is drawn as two halves facing each other, and the latch's twins are named (hold and heldn, srm1 and srm2, cmp and cmpb). The clear lines were then still 0.066 fF apart, because the partner on the upper track had a stub one track longer beside each gate stub. Both partners' stubs now reach the upper track. On the extraction of commit c5d5f26, 0 of 284 pairs differ by more than 0.05 fF, and the worst is cmp and cmpb into the decision nodes at 0.049 fF.
- The shields and the paired tracks cost wiring. Against the layout of commit 26adbd2, v2p and v2n carry 1250 fF against 960 and 980 fF, the C2 top plates 529 fF against 370 and 417 fF, o1p and o1n 353 fF against 306 and 283 fF, and the comparator's drains 208 fF against 119 fF. With the partners side by side, wgp to wgn, c2tp to c2tn and cbtp to cbtn together came to 0.69 pF (37, 75 and 136 fF before). In phase 1 these three join the two sides of OTA2's virtual ground, where a capacitance between the sides counts twice against C2's 1.75 pF in OTA2's noise gain, so the noise held on CB at the end of phase 1 rose from 1363 to 1805 uV2 and the estimate at tt from 489 to 515 nV/rtHz (.ci/run of commit c7d41d7). Copies of that tt noise run with the simulation netlist edited showed it: without the o1p to o1n coupling (161 fF) the estimate stayed at 515, without the three virtual-ground couplings it fell to 467, and with the old bias cell in place of the cascoded one it stayed at 515. Those three pairs now run with a vss shield between the partners as well, which leaves 0.5, 0.6 and 28 fF and gives 492 nV/rtHz at tt (``signoff sim``, commit c5d5f26). v2p to v2n (510 fF) and o1p to o1n (162 fF) stay side by side. The block grew from 228.1 x 528.4 um to 246.7 x 622.1 um. With the first version of this layout the model bench at tt gave Q 4.019 and an f0 agreement of 0.014% (commit cbdf899), and the tt trim (planted 5 mV, nominal, with the cascoded bias core) found code 38 and left -0.27 mV, -0.24 mV on the 50 us ramp and 0.50 mV after the supply move (commit 6385502), where the bias core before its cascode had left 0.95 mV on the ramp (``signoff sim``, 2026-12-25).
- integ2 alone at code 32 (integ2_offset, tt, nominal, both with the bias core before its cascode) read -0.93 and -1.05 mV referred to V1 and an output common mode 8 and 44 mV below VCMO at 1.08 and 1.32 V on the layout of commit 26adbd2. On the redrawn layout it reads -0.22 and -0.23 mV and +10.5 and -11.9 mV, against -0.11 and -0.18 mV and +2.4 and -8.4 mV on the schematic.
- The supply trunks were single 0.2 um Metal4 lines feeding 0.2 um Metal3 tracks. scripts/rails.py measured 203 ohm from the avdd pin to the far end of its farthest track and 308 ohm for vss on the layout of commit 26adbd2. The trunks are now 5 um wide and every supply track in a channel 1.2 um wide, with a row of 24 vias at the trunk: 21.7 and 24.1 ohm, or 3.4 and 3.7 mV if integ2's whole 155 uA (integ2_offset at ff_hot) flowed to the far end (commit c5d5f26).
- With the cascoded bias core the operating point of the noise bench's phase decks failed at ss_cold: dynamic and true gmin stepping and source stepping failed and ngspice fell back to its transient op, which the bench refuses (.ci/run of commit c7d41d7). The bias cell alone converges there. The first operating point only seeds the nodesets of the noise runs, so it may now come from the transient op. The seeded run must still reach its operating point directly, and does with 1e13 ohm shunts on every node (``.options rshunt``), 10000 times the servos' 1e9 ohm. The estimate at tt is 491.742 nV/rtHz with the shunts and 491.741 without, and 362.9 at ss_cold (``signoff sim``, 2026-12-25).

- The first pitch of the C2 and CB units, 14.5 um, left their Metal5 plates 0.44 um apart over 14 um, against 0.6 um beside two lines wider than 10 um (132 violations). Both the kit's deck and scripts/rules.py passed it, because they tested a wide line against all metal, where the coincident edges of two wide lines hide the pair. rules.py now also spaces wide lines among themselves and reports the 132. At a pitch of 14.7 um they clear. Taking the other device rows' width from the array then repacked every row, which moved o1p's wiring by +29 fF and o1n's by +13 fF and the drawn span at ff_hot from 28.8 to 18.0 mV (`signoff run signoff/integ2.toml`, V1-referred deck of 2026-12-24). The other rows now keep a width of their own, so only the array and its trunks move: spans 27.66, 24.14 and 28.77 mV with that deck, area +0.27%.

## Simulator stops

- xtrtol = 7 takes back the sevenfold truncation-error tightening that the XSPICE bridges impose and halves the timepoints of a trim run with the same code and offsets, but with it the ring and the tone at tt both stopped at 15.633 us ('timestep too small', no node recorded), 8 ns after a clock rise while the clock generator's phase-2 RC node crossed its inverter's threshold, and a trim run with avdd moved after done stopped at 23.93 us, 7 ns after a clock fall. It is not used.
- A copy of the ring stop that saves every node shows no step down to 6e-20 s converging from the last accepted point (15.63316 us), with only the clock generator moving fast. The same copy runs through with chgtol = 1e-16 (2.4 times the timepoints) or without cshunt. Without xtrtol, seed 13 at -40 C stopped at 0.639 us of the supply ramp the same way. That stop repeats with 1 Tohm on each resistor's thermal node and goes with rshunt = 1e12, while rshunt does not remove the ring stop, and another trim stop repeated exactly with itl4 = 100, so each remedy only moves the step sequence. The cause is not found.
- Read on copies of the stopped runs of the .ci/run of 2026-12-24 (trim, tt, -40 C, 1.08 V, seeds 2 and 13, extracted integ2) and of the 16 us ring copy with xtrtol = 7 (tt, schematic integ2):
  - The Newton iteration cycles rather than converging slowly. With itl4 = 1000 the seed 2 copy stops at the same point, 0.643 us, after 14014 iterations at its last point (14 step cuts of 1000 each, against 1414 with the default limit of 100).
  - The ring copy stops at the same instant, 15.6332 us, with the default solver, with KLU, with vntol = 1e-4 and when started unpowered with uic. So the stop belongs to the state of the circuit, not to the step sequence or the linear solver. Adding 1.6 fF to lag2 and early2b moves it to 11.7266 us (9.77364 us with uic), again 8 ns after a clock rise, where the phase-2 RC node crosses its inverter's threshold.
  - Trim stops fall in the supply ramp at -40 C, or about 30 ns after a clock rise while the late phase 1 rises (13.70 us, and 4.915 us for seed 13 started with uic).
  - With the four clock-generator resistors (rppd) replaced by ideal resistors of the same value, the ring copy runs through 16 us, and the first 0.7 us of seed 2 run through in 216 Newton iterations instead of 3224. Replacing either pair alone does the same. So does a 1% longer xe2r, which keeps the kit model, so this does not single out the resistor model.
  - The zero-supply operating point fails dynamic and true gmin stepping and source stepping (singular matrix at an rppd internal node) and is found by the transient fallback, so every whole-filter run starts from small arbitrary node voltages. Starting unpowered with uic instead runs seed 2 through, but seed 13 then stops at 4.915 us.
  - Seeds 2 and 13 run through the whole trim with the default solver: codes 39 and 39, trimmed -0.423 and -0.134 mV. Seed 1 gives -0.150 mV with it against -0.152 mV with KLU in the .ci/run (-0.131 mV with KLU and uic), so the figures do not depend on the solver to within 0.03 mV.
- xtrtol = 3, on a copy of the .ci/run's trim at tt, -40 C, 1.08 V, seed 1 (extracted integ2): 14125 accepted timepoints and 72280 iterations against 20371 and 93936, code 37 both, trimmed -0.1519 against -0.1516 mV, untrimmed -4.5456 against -4.5438 mV. The 16 us ring copy (schematic integ2) that stops at 15.6332 us with xtrtol = 7 runs through with xtrtol = 3. Not taken: the whole set of runs was not run with it, and one copy that runs through says nothing about the other 74.
- Read on 2026-12-25 on the 0.7 us copy of seed 2 (tt, -40 C, 1.08 V, extracted integ2), which stops at 0.643232 us after 1414 iterations at its last point:
  - With every XSPICE device removed (bridges, d_cosim and gates replaced by sources holding the levels that they drove) and trtol = 1 set by hand, it stops at the same instant. With the same sources and the default trtol it runs through. So the stop is in the analog netlist under the step control that the bridges impose, not in the bridges or the logic.
  - The adc_bridge inputs sit at 0.18 to 0.36 V there, far from their 0.54 V threshold.
  - On a local copy of the kit's rppd model applied to the four clock-generator resistors, removing the parasitic capacitances, the depletion terms, the contact resistance, or raising the thermal conductance each left the stop at the same instant. Removing velocity saturation (ecrit, which the kit sets to 1000 V/um, the top of its range) ran through in 225 iterations, but so did the kit model with one resistor 1.2 nm longer, so the model is not singled out. A DC sweep of the resistor near zero bias shows a smooth current and the same Newton counts with and without ecrit.
  - ngspice records no node, so the failing test is a device's rather than a node's.
- xtrtol = 3 in the whole-filter options, one bench at tt each (2026-12-25, old comparator routing, kit output buffers): ring f0 32.0703 kHz and Q 3.9658 against 32.0698 and 3.9654 without it, 771472 against 972663 iterations (2263 s); trim seeds at -40 C trim to the same codes (seed 1: code 37, -0.1519 against -0.1516 mV). The tone stopped at 13.70 us, as trim seed 11 at 27 C had without it. With the comparator routing and the behavioural output drivers below, the tone at tt ran through: 11.911 dB against 11.914 dB, THD -103.6 and -103.1 dBc against -99.7 and -100.1 dBc, 218.24 uA, 1247 s of CPU against 1718 s. The trim runs at tt stopped 3 times in 63 (seeds 2 and 4 at -40 C at 0.62 to 0.64 us, seed 7 at 85 C at 4.913 us), against 2 in the .ci/run without it. The ring at ss_cold stopped at 24.92 us, so f0_centre would have had no value there, while the ring at ff_hot ran through (32.0733 kHz) and the trims at ss_cold and ff_hot without mismatch ran. xtrtol = 3 is not taken: with it a binding row loses its value, and without it no ring or tone has stopped in three .ci/runs.
- The eleven kit buffers that drove the logic's outputs into the filter took about a tenth of the device evaluations. They are now behavioural: the bridge level times v(dvdd) through 4 kohm, the order of a buf_1's output resistance, so the outputs still follow the supply ramp. Load time per Newton iteration fell from 2.54 to 2.32 ms (trim seed 1 at -40 C, tt).
- The cause is still not found. The evidence points to a Newton iteration that a device's convergence test keeps failing, in the analog netlist, at the clock generator's edges and in the low-supply part of the ramp at -40 C. Each remedy tried moves the step sequence rather than the cause.
- Cause found on 2026-12-25 on a reproducer (trim seed 2 at tt, -40 C, 1.08 V, xtrtol = 7 added, `tran 50n 1u 0 50n`, which stops at 0.621121 us after 1414 iterations at its last point, in about 4.5 s). A compiled Verilog-A probe printed 508 node voltages at every Newton iteration of the failing step (0.621121 to 0.671121 us, avdd 0.335 V). Outside the clock generator the nodes settle by iteration 5. Inside it the NOR and inverter nodes wander past the rails (nor1 at -0.953 V with avdd at 0.362 V), and the error grows stage by stage through phase 2 (phi2b +28.9 V, integ2's switch drivers 47 V, 1.9e7 V at iteration 30) until 485 nodes are NaN at iteration 31. A stop at full supply (seed 5 at 19.052 us, a 5.2 ns step starting 8 ns after a clock fall, slow1 at the inverter's threshold) runs the same way through phase 1. So one large step that spans a chain of switching gates diverges, because the kit's compiled PSP model has no Newton limiting, and ngspice then starts every shorter retry from the diverged iterate rather than from the last accepted point. The built-in MOS models predict their own starting point on a retry, the compiled ones do not. That is why no step converges, why more iterations do not help, why "cause unrecorded" names no node, and why every remedy only moved the stop.
  - Bisection of the reproducer: all nodes saved, the XSPICE devices replaced by sources, and the comparator's level buffer removed each stop at the same instant. The clock generator, the bias or integ1 replayed from recorded waveforms each ran through, but with another step sequence. integ2 replayed stopped at 0.748571 us. tmax of 45, 40, 30, 25, 20 or 10 ns ran through, and so did a restart from the exact accepted state (.ic on every node, 252 iterations for 0.3 us).
  - Eight seeds at -40 C, 1.08 V, tt, each to 20 us: 2 stops with xtrtol = 7 (seed 2 at 0.621121 us, seed 5 at 17.0989 us, about 10k timepoints and 40k iterations a run), none without it (about 20k and 65k). With the clock generator held until ready, 1 stop (seed 1 at 0.748338 us, in the ramp while the DAC, comparator latch and bias logic also switch). With chgtol = 1e-16, seeds 1 and 2 stopped.
  - A local build of the kit's PSP model with limiting (gate and junctions, or junctions alone) lost the zero-supply transient operating point, so it was dropped. No circuit change removes the stops, and the fix belongs to the model or to the simulator's retry. xtrtol = 7 stays out.
  - The trim bench of integ2 with its bias, clocks and logic stops too (seed 12 at -40 C, 0.642 us, 2026-12-25), so integ1 is not needed for it. With the array at the 14.7 um pitch, the .ci/run of commit 7e4a2f9 stopped 3 of the 69 trim runs (Trimmed offset), against 1 of 63 of the same bench at 14.5 um, another sign that the stops follow the step sequence and not a block.

- The run-time lever of the plan (RP2), tried on 2026-12-25 on commit 81910e1 in a copy of the project: xtrtol = 7 in the trim, trim_filter, ring and tone decks with every step bounded at 20 ns (`tran 50n T 0 20n`), `signoff sim` one bench at a time, integ2 extracted.
  - Eight seeds at -40 C, 1.08 V, tt, with the nominal, slow-ramp and supply-move runs of that temperature: none of the 11 stopped. 50521 to 51983 iterations and 9458 to 9640 accepted timepoints a seeded run, against 80531 to 82472 and 17863 to 18164 without the lever; every trimmed offset within 0.004 mV of the run without it (-0.4185 against -0.4203 mV for seed 7, the largest), the untrimmed ones within 0.0004 mV.
  - The whole trim bench at tt with the lever (63 runs): 3 stopped with 'timestep too small', seed 12 at -40 C at 11.75 us, seed 4 at 27 C at 5.89 us and seed 8 at 85 C at 15.66 us. The 60 seeds without the lever all ended in the .ci/runs of commits c5d5f26 and a01ddb1.
  - The ring at ss_cold with the lever stopped at 18.08 us (6846 timepoints, 40054 iterations). The tone at tt ran through: 12.0715 dB and 258.59 uA against 12.0705 dB and 258.57 uA, 391457 iterations and 70199 timepoints against 589732 and 127958.
  - So the lever brings the stops back on binding rows (offset_trimmed, f0_centre), as xtrtol = 3 and 7 did before, and it is not taken. The eight-seed set alone did not show it: 3 stops in 63 runs is about one in 20, and 11 runs without a stop happen about half the time at that rate.

- The reset bench at ss_cold stopped in the .ci/run of commit 0b7444e, the first with the new OTA sizes: the run with 20 mV planted on OTA1 stopped at 0.9655 us of the supply ramp ('timestep too small', trouble with node avdd), and its measures then read the failed record (vcmo_shift_mv = 545). The bench has no XSPICE device, and its step bound was the default 20 ns. A copy of that run folder runs through with the step bounded at 10 ns (0.074 mV, 40101 iterations) and at 5 ns (0.094 mV, 41874 iterations); the runs at tt and ff_hot with 10 ns are given in the README. The bench now bounds its steps at 10 ns. As with the other stops, this moves the step sequence and does not remove the cause (rv2_cause).

## Run time

- The .ci/run of commit fdcc30e took 7465 s on 8 cores of a slower machine, over the 7200 s at which CI stops a run. Its log gives 5920 s for pritone's spec check and 1502 s for its faults check. signoff gives each fault of a configuration an equal share of the cores it was given, two of eight for pritone's three faults, so the load-length fault reran the model bench at its three corners two at a time, about 750 s each, with most cores idle. `make check` now gives each configuration its cores rounded up to a multiple of its fault count, nine for pritone, so those three corners run at once. In the .ci/run of commit 19d3fc9 on the same machine the faults check took 657 s and the spec check 5234 s, with the same iterations and timepoints in every bench, and the whole run 5930 s.
- Measured on copies of a trim run folder (the first 4 us of the trim at tt, 2026-12-26): one run alone takes 29 s, and each of eight at once 38 to 45 s. A plain compute loop runs eight at once as fast as one, so the runs slow each other through memory rather than cores (`showmod` lists one PSP model card for each kit transistor). Nine at once finished 4 to 8% more runs an hour than eight, by the wall clock, and twelve no more than eight.
- On that machine the tone took 51 of its 60 minutes and each ring about 77 of its 100, so a slightly slower machine would have stopped them. Their time-outs are now 100 and 150 minutes; the work of each run is unchanged.
- Glibc's huge-page malloc (GLIBC_TUNABLES=glibc.malloc.hugetlb=1) made no difference to eight runs at once (42.0 s each with and without, four batches of each), so it is not used.

## Trimmed offset

offset_trimmed (60 seeds at 1.08 V and -40, 27 and 85 C, planted 5 mV, integ2 extracted) missed in every whole run before integ2 was redrawn balanced. The attempts, each with its run:

1. cshunt = 1e-16 against the stops in the supply ramp (whole runs of 2026-12-24): the stops moved to other seeds and instants. Best figure of this design, .ci/run of 2026-12-24 (commit 69aa27a): 57 of 60 seeds within -1.005 to 0.41 mV, seed 12 at 27 C at -1.005 mV, seeds 2 and 13 at -40 C stopped.
2. Every p/n pair of integ2 routed as a matched pair (2026-12-24, not taken): code 38 at tt instead of 37, +0.49 mV, 13% more area (see Drawn integ2).
3. The comparator's pairs alone routed as matched pairs, and the behavioural logic drivers (.ci/run of 2026-12-25, commit 56ad33b): 58 seeds within -0.21 to 0.88 mV, seed 14 at 85 C at 1.172 mV, seed 15 at -40 C stopped at 0.644 us.

4. The offset read where the specification names it, at OTA2's inputs (V(wgp) - V(wgn) at the end of the hold phase), with the plant as a threshold shift of the pair and the seeds run on integ2 with its bias, clocks and logic. Best figure, `signoff sim signoff/pritone.toml trim --corner tt` (2026-12-25, integ2 extracted at the 14.5 um array pitch): 59 of 60 seeds within -0.40 to 0.35 mV, seed 12 at -40 C stopped at 0.642 us. In the .ci/run of commit 7e4a2f9 (14.7 um pitch) 57 seeds trim to -0.37 to 0.35 mV and three stop: seed 12 at -40 C at 0.642 us, and seeds 14 at 27 C and 7 at 85 C both at 5.889 us, 30 ns after the clock rise at 5.859 us, early in the search (done rises at 16.60 us).

The +0.3 mV centre of attempt 3 was in V1's level, not at OTA2's input: read at the input the seeds centre within 0.07 mV of zero at each temperature. V1's level also carries integ2's own switch offset and the one-sided clock couplings into C2's top plates, which the search cannot see and which belong to the redraw of integ2. The stops remain (Simulator stops).

The same 60 seeds on the schematic integ2 (`signoff sim signoff/pritone.toml trim --corner tt --schematic`, 2026-12-25, after the .ci/run) trim to -0.27 to 0.35, -0.44 to 0.46 and -0.28 to 0.37 mV at -40, 27 and 85 C, centred within 0.08 mV of zero, and seed 1 at -40 C stops at 0.654 us. So the +0.3 mV centre comes from the drawn integ2's wiring outside the comparator, and the trim itself meets the row on the schematic wherever ngspice runs through.

With integ2 redrawn balanced and the bias core cascoded, every one of the 60 runs ended in two whole runs (.ci/runs of commits c7d41d7 and c5d5f26), and the row is met: -0.30 to 0.36, -0.31 to 0.40 and -0.34 to 0.44 mV at -40, 27 and 85 C, means +0.02, 0.00 and +0.02 mV (.ci/run of commit c5d5f26). The cause of the earlier stops (Simulator stops) is not fixed, so a netlist that changes the low-supply steps may bring them back.

## Model

- The OTA transfer deck first ran its dc sweep at reltol = 1e-7 and vntol = 1e-11, and the operating point failed (source stepping and the transient fallback both). At reltol = 1e-6 and vntol = 1e-9 it converges at every corner, and the input difference, some 25 uV at 0.3 V of output, still resolves to below 0.1%.
- The model's transistor ring first stopped at once ("unknown subckt" for the clock buffer), because a command bench gets only the cells that it lists and the kit's standard cells are not among them. The model's decks now include the kit's standard-cell netlist.
- The first circuit fault of the model (the ota's first-stage loads at a tenth of their length) made OTA1 of the final sizing reach only 0.27 V of output, and the model stopped on an output outside its transfer table instead of reading a figure. An OTA now saturates at the ends of its table, with its virtual ground taking the rest of the charge, and a record with real poles reads as a Q below 0.5: the fault reads Q = 0.17 and a THD of -8.5 dBc at tt (transfer record of `signoff sim` on the patched copy, 2026-12-25).
- With the new OTA sizes (commit 0b7444e) the model bench failed at ss_cold: "OTA transfer is not monotonic over its table". The sweep's first point (-0.45 V) found no operating point by gmin or source stepping, and ngspice's transient fallback left the servos unsettled, with both OTAs' outputs near zero; the next point converged from there, so only the first row was wrong. Seeding that point with the operating point found at 27 C on the corner's models and supply fixed the clean design (commit 146ff4b), but under the load-length fault the point at -40 C again fell to the transient fallback, and the sweep then stayed on the wrong state for several points (commit 3155898; starting the sweep one point early, commit 05727b7, did not help either). Walking the seed from 27 C to the corner's temperature in steps of at most 25 C (27, 4.7, -17.7 and -40 C at ss_cold), each operating point seeding the next, gives the sweep a first point that converges directly, with and without the fault (`signoff sim signoff/pritone.toml model --corner ss_cold` on the project and on a patched copy). A check that each point holds its target was tried and dropped, because under the fault the OTA saturates short of its target, which the model reads as saturation.

## Noise

The per-phase estimate (noise bench, integ2 extracted, OTAs and switches of the kit) missed the row at first: 554, 378 and 666 nV/rtHz at tt, ss_cold and ff_hot in closed form, against the plan's first cut of about 400 at ff_hot. The plan counted the OTAs as 120% of the switches' power, but the noise that CA holds at the end of phi2 and that CB and C3 hold at the end of phi1 comes mostly from the OTAs over their whole closed-loop bandwidth: in ngspice's device breakdown at ff_hot (the phase decks of attempt 3 with the noise summary on), OTA1's devices give 85% of the noise held on CA and its switches 11%, and OTA2's input pair and nulling resistors alone give 47% of the noise held on CB. That noise falls with the Miller capacitance at a fixed bandwidth, so each attempt raises it. Figures are the record (seed 1) and the closed form of the same sources at ff_hot, `signoff sim signoff/pritone.toml noise --corner ff_hot`, 2026-12-25.

1. OTA1 at twice its pair current, load and tail widths and 4 pF of Miller capacitance: 598 and 587 nV/rtHz. The noise held on CA fell by 42%, but CB and C3 hardly moved, because in phi1 they take OTA2's noise.
2. As 1, with OTA2 at 3 pF and half its nulling resistor: 545 and 532. The noise held on CB and C3 fell by 30%.
3. OTA1 at three times its pair current and 6 pF with a third of its nulling resistor: 516 and 503, the best figure, but OTA1's phase margin at ff_hot fell to 55 deg against 60 (ota_ac), because the zero moved up to 13 MHz. With the resistor at 5.3 kohm, which keeps the zero near 8 MHz, the margin is 65.6 deg and the estimate 530 and 516 (444 and 330 at tt and ss_cold).

The .ci/run of attempt 3 (commit e60318e, 66 minutes) then missed offset_trimmed_slow_ramp at ss_cold, a row met before: 4.96 mV with code 48 against 39 on the 2 us ramp. OTA2's slower loop (5.5 MHz at ff_hot, 8 MHz at ss_cold, against 8.9 and 22.4) lowers its open-loop gain at the strobe, and on a 50 us ramp the first bits are decided while avdd is still low. OTA2 is therefore back at 2 pF and 12 kohm, and only OTA1 keeps the larger sizes: 489, 356 and 585 nV/rtHz at tt, ss_cold and ff_hot (closed form 479, 344 and 575; .ci/run of commit 2f46c20, with OTA1's fingers as in the next paragraph). The row misses at ff_hot, and the 50 us ramp at ss_cold trims to -0.27 mV again (`signoff sim signoff/pritone.toml trim --corner ss_cold --at ramp=5e-5`).

The larger OTA1 also moved the filter's output offset, a printed figure with no limit: the whole-filter trim at tt (trim_filter, integ2 extracted, 2026-12-25) reads +0.18 mV with the first OTA1, -4.98 mV with OTA1 at three times its pair, load and tail widths and the first 2 pF and 12 kohm, and -4.98 mV with the 6 pF and 5.3 kohm kept. So the shift comes with the wider input pair, loads and tail, not with the compensation. OTA2's input offset after trim is the same in all three (-0.33 mV, code 38). The path is V1's common mode. Copies of that run with (V(outp) + V(outn))/2 - V(vcm) saved, read just before each clock fall after done, give +8 mV with the first OTA1 and +143 mV with the wider one, while V2's common mode stays at -8 mV. The drawn C2 plates couple unequally to the bottom plates, so that each millivolt of V1 common-mode error becomes about -33 uV of differential offset (design review, RW10), and 135 mV more gives -4.5 mV, as seen. The shift comes with the wider tail and loads, not the pair: with only the pair three times wider V1's common mode sits +7.7 mV from VCMO and the output offset reads +0.20 mV, and with only the tail and loads three times wider +144 mV and -5.01 mV (same copies). The cause was the finger width. The wider tail and loads kept their finger counts, so their fingers were three times as wide as those of the diodes that they mirror (15 against 5 um in the tail, 24 against 8 um in the loads), and the kit's model gives a narrow and a wide finger different currents at the same gate voltage. The CMFB then had to move the output common mode to balance the first stage. With the finger counts scaled as well (6 and 12 fingers), V1's common mode is +8.5 mV from VCMO and the output offset +0.17 mV (same copies). ota_ac holds each OTA's common mode by a servo, so no bench read it; the whole-filter trim and ring benches print the output offset it moved. The unequal plate couplings that turn V1's common mode into a differential offset stay open with the redraw of integ2.

What is left is mostly OTA2's pair and nulling resistors in phi1. A lower OTA2 noise without a slower OTA2 needs more pair current, and the trim step referred to OTA2's input falls with its transconductance, so the trim DAC's unit current must grow with it. That belongs with the redraw of integ2.

Attempts after the plan's noise redesign (noise bench with its device breakdown, integ2 extracted, `signoff sim signoff/pritone.toml noise`, commit 81910e1 and its working tree, 2026-12-25). The breakdown sums each device's output density squared over the band, from ngspice's noise summary of the phase decks, into groups of each integrator.

4. OTA2 at twice its pair current (10 uA a side), 4 pF of Miller capacitance and half its nulling resistor, its pair at l = 0.5 um, and the trim DAC's unit current doubled with it. The output current sources of both OTAs move from w/l 100/4 um on the bias diode's gate (moderate inversion) to 25/8 um in strong inversion on a 2.5 uA diode of their own, because their noise reaches the output directly above the loop's crossover. Record 471.9, 399.1 and 302.9 nV/rtHz at ff_hot, tt and ss_cold (closed form 457.0, 385.6 and 290.3): the row is met at every corner. Held at ff_hot: CIN 4755, CD 31202, C3 14782, CA 1379, C2 5755, CB 1089 uV2, against 4755, 33102, 27994, 1798, 5770 and 2128 before. Shares of the closed form at ff_hot: CA 35.6%, CB 33.5%, C3 17.5%, C2 5.4%, CIN 4.4%, CD 1.8%, flicker 1.7%. OTA1's noise on CA fell by 23% from its output sources alone. ota_ac at the three corners: OTA2's unity-gain frequency 8.5 to 18.3 MHz and phase margin at least 77 deg, OTA1's margin at least 67.1 deg (ff_hot); trimdac span 20.7 to 22.3 mV over the corners and at least 19.04 mV on the 20 seeds at tt; the 50 us ramp at ss_cold trims to -0.26 mV; supply 258.6 uA at tt (tone).
5. OTA1 with its Miller capacitors fed back into the source of a PMOS cascode in the pair's drain, which takes the nulling resistor out of the signal path (scratch copy of the ota loop bench at ff_hot, not kept): with 6 pF the inner loop through the cascode peaks near 50 to 60 MHz, and the noise held on CA rose 10 to 20 times; a resistor in series with the cascode's source made the peak worse. Not taken.
6. OTA1's first-stage loads in strong inversion, by a smaller w/l or by source degeneration (same scratch bench): o1 sits only 0.22 V above vss at ff_hot (the gate-source voltage of the output drive device), so the loads leave saturation and the OTA's gain falls to 62 to 66 dB. Not taken. A nulling resistor near 1/gm2 took OTA1's margin to 45 deg and raised the noise (same bench).

What is left against the plan's budget column (C3 16200, CA 1100, CB 1000 uV2 at ff_hot): C3 is inside it, CB misses by 9% and CA by 25% (listed, rp3_budget). The breakdown names the next lever on CA: OTA1's nulling resistors (18.6% of CA) and its first-stage loads (17.3%), both of which need headroom at o1 that the output drive's gate-source voltage does not leave; on CB, OTA2's nulling resistors (12.7%) and loads (12.1%).

In the phase decks at ss_cold no stepping of ngspice reaches the operating point from scratch on the new OTAs, and the transient op ends with both integrators' outputs at avdd; the seeded .noise run then failed its operating point. The seed is now found at 27 C on the corner's models and supply, where the operating point converges directly. The seed also holds the comparator's SR latch to one side through 1 kohm: found balanced, as from scratch, it draws 24 uA that it never draws in a run, which the bench's block currents (avdd ammeters of the phase decks) showed.

The 8192-sample record scatters about its expected value: with the first design's sources at ff_hot, seeds 1 to 20 gave 587 to 713 nV/rtHz (standard deviation 4.9%) with Welch segments of 512 samples and the five bins within 4 kHz of f0 averaged, and 6.3% with segments of 1024 and bins within 2 kHz. The bench uses the first (seed 1), and prints the closed form beside it.
