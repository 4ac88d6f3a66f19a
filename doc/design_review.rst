Design review
=============

The plan was reviewed before design by reading and hand calculation, against the specification and its limits. A second review of the plan, also by reading alone, added cases R1 to R3. A review of the first landing added RV1 to RV12, a review of the drawn integ2 landing RW1 to RW11, and a review of the plan for the noise redesign, the run time, the programmable Q and the second channel RP1 to RP10, each with the run that covers it. The table keeps each finding with the fix taken and the run that covers it. Results are from the schematic, with runs of ``signoff sim`` or ``signoff run`` on ``signoff/pritone.toml`` as named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run, result so far
   * - DR1
     - serious
     - An output short alone leaves the open-loop integration on the Miller capacitors, so each trial sees the sum of earlier residues and the search ends far from zero.
     - Each bit starts with the OTA2 outputs and first-stage outputs shorted together in phi1 (``clr`` and phi1 in integ2).
     - Logic bench keeps the Miller memory in its OTA model: 0 failures in 362 runs. The planted fault clear_once (the clear in the first bit only) gives 2602 failures, and ``signoff run`` checks that logic_bench fails under it. Trim seeds against a static sweep: the trimmed offset is itself the static offset of the seed at the code found, read from the settled output with the code held, so a trimmed offset within one LSB puts the code found within one LSB of the best static code. Seven seeds at -40 C and 1.08 V (extracted integ2, signoff sim of 2026-12-24) trimmed to -0.22 to 0.22 mV against an LSB of about 0.6 mV; in the .ci/run of 2026-12-24, 57 of the 60 seeds trimmed within 1 mV (-0.97 to 0.41 mV), seed 12 at 27 C to -1.005 mV, and two seeds stopped in ngspice. A transistor sweep of every code on the same seed was not run.
   * - DR2
     - serious
     - A unit current over a weak-inversion pair's gm makes the trim step follow absolute temperature.
     - The unit current is a step voltage times the gm of a replica of the OTA2 pair.
     - trimdac: span 22.5, 19.9 and 22.9 mV, LSB 0.709, 0.628 and 0.720 mV at tt, ss_cold and ff_hot (.ci/run of 2026-12-24, schematic), after the step was moved onto the bias core (RV3). The 16 mV rows are met; the plan's 0.6 mV LSB is missed (listed), since with an 18 mV span it would need the span within 18 to 19 mV at every corner.
   * - DR3
     - serious
     - One comparison per bit keeps the last code that still reads positive, so the residue spans a whole LSB.
     - The half-size unit is steered against each trial and moved after the last bit.
     - Logic bench sweeps the offset across the MSB step in LSB/20 with comparator offsets of +3 and -3 mV: 0 failures, and 2063 with the half unit never moved (a copy of the logic, run once). Trim at 85 C on 20 seeds: see offset_trimmed in the README.
   * - DR4
     - serious
     - Integrator 1 and C2 disturb the OTA2 inputs during the search, which a trim bench around integ2 alone cannot see.
     - Integrator 1 in reset, C3 open and C2 parked during the search. The whole-filter trim bench (trim_filter) keeps this as the own row offset_trimmed_whole_filter at every corner, while the mismatch seeds run on integ2 with its bias, clocks and logic (RW9).
     - trim on the whole filter with a planted 5 mV OTA2 offset, at every corner and on 60 seeds: see offset_trimmed and cal_time in the README.
   * - DR5
     - serious
     - A fixed wait after en lets the search run before the analog side works.
     - The bias gives ready, synchronised into the logic reset.
     - trim at ss_cold, en at the start of a 2 us ramp: done at 16.6 us (cal_time met at all three corners). With avdd 20 us after dvdd and en (tt, once): done at 36.1 us, trimmed offset -0.23 mV.
   * - DR6
     - serious
     - A transmission gate is weakest at mid-swing, which a bench stepping only between the swing's ends does not show.
     - Every gate on a mid-swing node is 10 um a device, and the tgate bench steps into mid-swing and into both ends.
     - tgate at ss_cold on 2 pF: worst residue 2.9e-6% up and down, against 0.05%.
   * - DR7
     - serious
     - The CPU estimate of the whole run rested on two rates that disagree by 2.3 times.
     - The cost of a cycle is measured at ss_cold on the first whole-filter deck and the bench lengths are set from it.
     - 7.1 s of CPU per clock cycle at ss_cold (30 us run). The trim bench stops 12 samples after done, the ring bench 250 cycles after release, the tone 4 time constants and two periods after release. Wall time of one whole run on 8 cores: 72 minutes in .ci/run, against the 30-minute aim (pending); the 60 trim seeds at about 5 minutes each and the three 275 us ring runs at about 45 minutes take most of it.
   * - DR8
     - minor
     - A shorted integrating capacitor leaves the OTA input near VCMO at release, above the PMOS pair's range.
     - Each integrating capacitor is reset to its idle voltage, input plate on VCMI and output plate at VCMO.
     - Ring bench at ss_cold, released from reset after done: it rings at 31.98 kHz with Q 4.02 (.ci/run of 2026-12-24). benches/dr8_tail.sp at ss_cold (`make review`, schematic, 2026-12-24): the OTA2 tail current stays at 97.0% or more of its value before done over the 20 cycles after done, and the OTA2 input common mode stays between 0.258 and 0.355 V.
   * - DR9
     - minor
     - The unit table fitted neither damping timing.
     - Units 8, 2, 9, 42, 7 and 40 with the damping one period late: 31.997 kHz and Q 4.02 at ideal ratios.
     - Ring bench: 31.99, 31.98 and 31.99 kHz, Q 4.02 at tt, ss_cold and ff_hot (.ci/run of 2026-12-24). Against the model: the model is not built yet (pending).
   * - DR10
     - minor
     - At a 60 degree margin the settling budget takes about 600 ns against 450 ns.
     - OTAs designed for 65 degrees.
     - ota_ac: 80.6/94.3, 91.4/97.3 and 70.3/83.5 degrees (OTA1/OTA2) at tt, ss_cold and ff_hot. benches/integ1_step.sp, a 0.302 V differential output step (`make review`, schematic, 2026-12-24): settles to 0.01% in 367 ns of the 467 ns phase at ss_cold, error -0.0010% at the end of the phase; 236 ns at tt.
   * - DR11
     - minor
     - With a 1.5 pF Miller capacitor the OTAs add up to 120% of the noise power.
     - Estimate restated, OTA1 pair sized with the stretch goal in mind.
     - Noise budget: not built yet (pending).
   * - DR12
     - minor
     - The MIM area left out the Miller, CMFB and decoupling capacitors and the dummy ring.
     - Area restated.
     - Drawn integ2: 226.5 um by 527.9 um, 0.120 mm2, with the C2/CB array of 94 units and 50 dummies at a 14.5 um pitch (scripts/layout_integ2.py).
   * - R1
     - serious
     - During reset OTA1 runs open loop with its outputs tied to VCMO through CA, so an offset saturates it and the ladder collapses. VCMO is OTA2's CMFB reference, so the search goes wrong.
     - Nothing ties OTA1's outputs to VCMO. CA's feedback is broken at the virtual ground, its input plate and the OTA1 inputs go to VCMI, and the OTA1 outputs and first-stage outputs are shorted until release.
     - reset bench, row reset_vcmo_shift: with 20 mV on OTA1, VCMO moves 0.026, 0.063 and 0.015 mV at tt, ss_cold and ff_hot (.ci/run of 2026-12-24), against 5 mV.
   * - R2
     - serious
     - On a slow supply ramp with en rising with the supply, the search runs before OTA2 has headroom and keeps a wrong code.
     - Ready also waits for a replica of the OTA2 pair, which moves its rise from 0.70 to 0.73 V at ss_cold. That is not enough, so the datasheet lets en rise with the supplies only on ramps of up to 2 us, and otherwise only after both supplies are above 1.08 V. Still open: ready needs a supply detector or the search a later start.
     - trim at ss_cold, en rising with the supplies (each run once): 20 us and 50 us ramps trim to 0.05 and 0.04 mV, a 100 us ramp ends at code 48 with 4.9 mV and a 200 us ramp with about 8 mV, so the case holds for slow ramps. Row offset_trimmed_slow_ramp (50 us ramp, every corner, whole run of 2026-12-24 in .ci/run): 1.88 mV at tt, 0.04 mV at ss_cold and 1.49 mV at ff_hot, missed and pending.
   * - R3
     - serious
     - A calibration that fails at ss_cold or ff_hot still passes every binding row, because the corner runs have no offset to trim and cal_time only counts cycles.
     - Every trim run plants 5 mV on OTA2's pair on top of its own mismatch, and cal_us is printed only when the trimmed offset is within 1 mV.
     - trim with the planted offset: codes 41 and 38, trimmed 0.05 and -0.16 mV, cal_us 16.6 and 15.6 us at ss_cold and ff_hot (schematic). The plant is now a current at o1p and o1n (RV4).
   * - RV1
     - serious
     - Run cost: the whole sign-off run took 72 and 86 minutes, and a repeat on a clean clone lost the ff_hot ring to its 60-minute limit. Every whole-filter run prints 'Reducing trtol to 1 for xspice A devices', so the bridges and d_cosim tighten the truncation-error control of the whole circuit sevenfold.
     - xtrtol=7 was compared with the default, one run each at tt. It was not taken, because three of six whole-filter runs with it stopped with 'timestep too small'. The cost is cut instead by KLU (1.5 times less transient time on the extracted netlist), by a simulation netlist of the drawn integ2 with its parallel fingers merged (scripts/simnetlist.py, 1.6 times less), by a trim record of 4 samples trimmed and 4 untrimmed after done (27.5 us instead of 36 us), by a 160 us tone with the filter's ring fitted out (RV12), by running the ring first, and by running the two configurations side by side. The ring's limit is 100 minutes.
     - trim at tt with and without xtrtol=7 (schematic integ2, 39.5 us): code 38 both, trimmed -0.00809 and -0.00808 mV, untrimmed -4.5724 and -4.5722 mV; 12826 against 24858 accepted timepoints, 79555 against 117426 iterations, 328 against 473 s. Ring and tone with xtrtol=7 both stopped at 15.633 us, 8 ns after a clock rise while the clock generator's phase-2 RC node passed its inverter's threshold, so they gave no f0, Q, gain or THD; without it the tone gives 12.075 dB and -113.9 dBc and the ring 31.985 kHz with Q 4.019 (188069 timepoints, 3458 s). The trim run with avdd moved after done stopped at 23.93 us with xtrtol=7, 7 ns after a clock fall. Cost without it: 11.3 s of CPU per clock cycle at tt (tone, 114020 timepoints in 160 us, 1811 s). Whole .ci/run of 2026-12-24 with the extracted integ2: 66 minutes on 8 cores, and 69 minutes on a repeat with the same netlists (commit 69aa27a), against the 50-minute aim (pending); ring runs 2870 to 2975 s of CPU each. Counted from rusage of that run (ring, tt): 210536 accepted and 93298 rejected timepoints and 972663 Newton iterations in 266 us, about 790, 350 and 3660 per clock cycle; device evaluation takes 2541 of the 2870 s. The trim record cannot be shortened further: measure.py needs 5 clock periods between done (16.6 us at the latest) and the override at 22 us, and 4.5 after it. On 2026-12-25 the eleven kit buffers that drove the logic's outputs became behavioural drivers (v(dvdd) times the bridge level through 4 kohm), which cut the load time per Newton iteration by 9% (2.54 to 2.32 ms, trim seed 1 at -40 C). xtrtol=3 was compared, one bench at each corner: ring f0 32.0703 against 32.0698 kHz and Q 3.9658 against 3.9654 at tt, 21% fewer iterations, tone 11.911 against 11.914 dB, the same trim codes, but the ring at ss_cold stopped at 24.92 us, so it is not taken. Whole .ci/run of 2026-12-25 (commit 56ad33b): 59 minutes (3525 s), rings 2535, 2474 and 2430 s of CPU, tone 1561 s, 69 trims 16797 s; the 50-minute aim is still missed (pending).
   * - RV2
     - serious
     - One trim seed (11 at 27 C) stopped at 13.70 us with 'timestep too small', so offset_trimmed had no value.
     - Not fixed at its cause. Every stop met today falls on a clock-generator transition and moves with the step control (xtrtol, cshunt, chgtol), which points at the step control near those edges rather than at a circuit fault, but the node or device was not found.
     - From the last accepted points of the repeatable ring stop (tt, xtrtol=7): the last accepted point is 15.63316 us with the phase-2 RC node (xclock.slow2) at 0.544 V, where early2 starts to fall; no step down to 6e-20 s converged, and ngspice recorded no node. The same copy with chgtol=1e-16, or without cshunt, runs through 16 us, and with rshunt=1e12 it stops at the same point. A trim seed that stops at 0.639 us of the supply ramp (seed 13 at -40 C) stops at the same time with 1 Tohm on every resistor's thermal node and runs through with rshunt=1e12, and a trim run that stopped at 13.26 us stopped at the same time with itl4=100, so no one of these is the cause. In the .ci/run of 2026-12-24 seed 11 at 27 C ran through, and seeds 2 and 13 at -40 C stopped at 0.64 us of the supply ramp, so offset_trimmed still has no value for two runs (pending). Read on copies of those runs on 2026-12-24, after that .ci/run: with itl4=1000 the seed 2 stop takes 14014 iterations at its last point, so the Newton iteration cycles. The ring copy stops at the same 15.6332 us with KLU, with vntol=1e-4 and with uic, and 1.6 fF more at lag2 and early2b moves it to 11.7266 us, 8 ns after another clock rise. The four clock-generator rppd replaced by ideal resistors remove both stops, but so does xe2r 1% longer. Seeds 2 and 13 run through with the default solver (trimmed -0.423 and -0.134 mV). Read on 2026-12-25 on the 0.7 us copy of seed 2: with every XSPICE device replaced by sources that hold the levels they drove and trtol=1 set by hand, it stops at the same 0.643232 us, and with the default trtol it runs through, so the stop is in the analog netlist under the bridges' step control. ngspice records no node there, so a device's convergence test keeps failing rather than a node's. Local copies of the kit's rppd model without its parasitic capacitances, depletion terms, contact resistance or velocity saturation, or with a larger thermal conductance, either stop at the same instant or run through no more reliably than the kit model with one resistor 1.2 nm longer. The cause is still open (design notes, Simulator stops).
   * - RV3
     - serious
     - The trim step was a resistor fraction of avdd, so a code found at one supply is wrong at another (about 1.1 mV for a 5 mV correction from 1.08 to 1.32 V).
     - The step is a PMOS copy of the bias core current (pbias) into an rhigh resistor, so it follows neither the supply nor, to first order, the temperature. Own row offset_trimmed_supply_move: calibrate at 1.08 V with the planted 5 mV, move avdd to 1.32 V after done, trimmed offset within 1 mV at every corner.
     - trimdac: span 22.5, 19.9 and 22.9 mV at tt, ss_cold and ff_hot (schematic). offset_trimmed_supply_move (.ci/run of 2026-12-24, extracted integ2): 1.72, 2.36 and 1.54 mV at tt, ss_cold and ff_hot, missed and listed. The untrimmed offset moves by 1.6 mV over the same supply step at ss_cold (signoff sim), so most of the error is not the trim step's; its cause is not found. On the schematic the same row gives 1.16 and 1.09 mV at tt and ss_cold (signoff sim --schematic, 2026-12-24), so it is not from the drawn integ2 alone. offset_trimmed_slow_ramp still misses at tt and ff_hot (2.19 and 1.60 mV, .ci/run, extracted integ2): its cause is the search starting before OTA2 works (R2), not the step.
   * - RV4
     - serious
     - Once integ2 is extracted its devices are renumbered, so an alter of the pair's delvto no longer reaches OTA2 and the planted 5 mV would vanish.
     - The offset was first planted as a 0.3 uA current at o1p and o1n, which RW8 showed to be 4.46 to 5.59 mV over the corners. It is now a +5 mV delvto on OTA2's pair, whose merged devices keep their schematic path in the simulation netlist (RW8).
     - trim at tt on the extracted integ2 (signoff sim with and without --at plant=0, 2026-12-25): code 38 with the plant and code 31 without it, 7 LSB apart against 7.1 expected.
   * - RV5
     - serious
     - Plain wire capacitors inside the ota and trimdac cells stop LVS of the drawn integ2, and deleting them from the shared ota cell would take OTA1's loads away.
     - The ota and trimdac cells hold no plain element; integ1 carries OTA1's estimates at its own level (70 fF on each output, 10 fF on each first-stage output), and integ2's loads come from its extraction.
     - signoff run signoff/integ2.toml: LVS matches 356 devices and 30 ports, DRC clean.
   * - RV6
     - serious
     - The trimdac bench gave each code its own OTA2 and DAC, so under mismatch a step between two codes carried two OTAs' offsets.
     - One OTA2 and one DAC per run, with the code stepped by alter inside the run. Own rows on 20 seeds at tt: both spans at least 16 mV, and the step at each major carry (15 to 16, 31 to 32, 47 to 48) between 0.5 and 1.5 LSB.
     - trimdac at the three corners: carries 0.98, 0.94 and 0.98 LSB at tt (schematic, no mismatch). 20 seeds at tt (.ci/run of 2026-12-24): spans 18.2 to 26.3 mV, carries 0.83 to 1.07, 0.61 to 1.17 and 0.83 to 1.07 LSB, all met.
   * - RV7
     - serious
     - The drawn block had no configuration of kind analog.
     - signoff/integ2.toml (kind analog) includes signoff/integ2.limits.toml and holds integ2 with its row trim_span_drawn on integ2_trim, a bench of integ2 alone with the clocks running.
     - integ2_trim at tt: 27.7 mV extracted, 22.5 mV schematic (signoff sim). The extracted figure is 23% higher because the C2 top-plate wiring (0.37 and 0.41 pF) switches between VCMI and the virtual ground with C2, which adds to an offset's charge but not to V1's.
   * - RV8
     - minor
     - The model bench's own transistor ring reruns at every corner under the model fault.
     - The model bench's ring is the start of the ring bench's record, 32 samples after done (model/ring_short.sp, 53 us against 266 us, the same largest step).
     - .ci/run of commit 2f46c20: f0 of the 32-sample ring 32.070, 32.037 and 32.073 kHz against 32.068, 32.040 and 32.072 kHz from the 250-sample ring at tt, ss_cold and ff_hot (+0.005, -0.010 and +0.005%), integ2 extracted. The short ring takes 348 to 367 s of ngspice time, 59000 timepoints and 190000 iterations a corner, against 2047 s, 303000 and 970000 for the ring bench at tt. With 64 samples (.ci/run of commit e60318e) it took 610 s.
   * - RV9
     - minor
     - The stored text of the reference article's first-order low-pass difference equation prints C1/(C1+C2) as the coefficient of the previous output, where charge conservation gives C2/(C1+C2).
     - The difference equations of the article's example and of the filter's model are derived from charge conservation, and the tests say so where the article is cited. A pytest case checks the low-pass's unity gain at DC.
     - tests/test_noise_article.py in every .ci/run: kT/C1 and kT C1/(C2(C1+C2)) from the project's own .noise decks within 1%, the shaped PSD against its closed form within 15% in four bands, unity DC gain, and a clear error on a missing .noise file. Run once on a copy with the printed coefficient, the DC-gain case fails (1.133), and with C1 and C2 swapped the two mean-square cases fail.
   * - RV10
     - minor
     - The four whole-filter decks repeated their options, supplies, clock, DUT and loads.
     - benches/filter.inc holds them, with the supply ramp, a later move of avdd and the loads; the ring, tone, trim and reset decks include it.
     - Every whole-filter bench in the .ci/run of the README.
   * - RV11
     - minor
     - The offset before trim was not printed, and the datasheet gave no window in which outp and outn are valid.
     - The trim bench holds the DAC at code 32 (its first trial, half low) from a set time after done and prints offset_untrimmed_mv from the last samples. The datasheet's window from 160 ns after clk rises fails at tt and ss_cold with the present OTA1 and was withdrawn, and outp and outn are given as valid at clk's falling edge.
     - trim at tt, extracted integ2: untrimmed -5.35 mV, trimmed -0.42 mV with the planted 5 mV. Tone at tt (schematic integ2, before OTA1 was widened): outp and outn are within 0.6 mV of their held value from 154 ns after the clock rises until it falls, and step by up to 55 mV after the fall.
   * - RV12
     - serious
     - The tone's THD was read over a window in which the filter's own ring had not died out, so its leakage read as distortion.
     - The measure fits DC, harmonics 1 to 5 and the ring of the filter's pole pair (searched around the poles of the capacitor units) by least squares, and prints the THD over a second window two periods longer. Tests on a synthetic record with a known ring and known harmonics.
     - tone at tt (schematic integ2, 160 us): gain 12.075 dB, THD -113.9 dBc over 2 periods and -110.9 dBc over 4; the old window-only method read -59.1 dBc. pytest: 8 tone cases, including one where the old method reads more than 10 dB worse.
   * - RW1
     - serious
     - The trim rows printed the settled level of V1, not OTA2's input-referred offset. On the drawn integ2 that level is about 1.22 times OTA2's offset (C2 top-plate wiring) plus integ2's own switch offset, which the open-loop search cannot see.
     - trim.offset_mv and trim.offset_untrimmed_mv are V(wgp) - V(wgn), read 20 ns before the clock rises (end of integ2's hold phase) and averaged over three cycles from the second cycle after done, and again after the code override. V1's level is printed as the filter output offset by the whole-filter trim bench (trim_filter.output_offset_mv) and the ring. The sign convention is given in the datasheet.
     - pytest: a record with a known input offset and a different V1 level, a 7 mV step before each falling edge that a swapped edge would read, an unsettled first hold, missing and garbled input columns. ``signoff sim signoff/pritone.toml trim --corner tt`` (2026-12-25, integ2 extracted, 14.5 um array pitch): 59 of 60 seeds trim to -0.40 to 0.35 mV, mean -0.02, -0.04 and +0.07 mV at -40, 27 and 85 C, where the V1 level had centred near +0.3 mV; seed 12 at -40 C stops (RW6). .ci/run of commit 7e4a2f9 (14.7 um pitch): 57 seeds within -0.37 to 0.35 mV, three stop (seed 12 at -40 C, seeds 14 at 27 C and 7 at 85 C at 5.889 us).
   * - RW2
     - serious
     - One-sided clock couplings into integ2's high-impedance nets (p1eg into c2tp 0.856 fF against 0.046 fF into c2tn, clrp1 into wgn 20.4 fF against 0.07 fF).
     - integ2 redrawn (scripts/layout_integ2.py): each device with a p/n twin sits beside its twin with the p one flipped, a switch across a pair (the clear gates) is drawn as two halves facing each other, every p/n net and OTA2's CMFB nodes run between vss shields with the partners' stubs reaching the same height, and the two sides of the virtual ground (wg, c2t, cbt) have a shield between them too. scripts/couplings.py (``make couplings``, run by ``make check``) lists every clock and logic coupling into the sensitive nets beside its twin and fails while a pair differs by more than 0.05 fF.
     - couplings.py on the extraction of commit c5d5f26: 0 of 284 pairs over 0.05 fF, worst 0.049 fF (cmp and cmpb into the decision nodes); p1eg into c2tp and c2tn 0.061 fF each (0.856 and 0.046 before), clrp1 into wgp and wgn 0.038 fF each (0.07 and 20.4 before). Layout of commit 26adbd2: 40 pairs over, worst 74.3 fF. integ2_offset at code 32 (tt, nominal, bias before its cascode): -0.93 and -1.05 mV referred to V1 at 1.08 and 1.32 V on the old layout, -0.22 and -0.23 mV redrawn, -0.11 and -0.18 mV on the schematic; commit c5d5f26 with the cascoded bias: -0.20 and -0.20 mV. Trim seeds: see RW5. DRC, LVS and scripts/rules.py clean.
   * - RW3
     - serious
     - The C2/CB units' Metal5 plates were 0.44 um apart over 14 um against 0.6 um between two wide lines (132 violations), passed by the kit's deck and by scripts/rules.py, both of which test a wide line against all metal. The LU.b check grew ties as octagons.
     - Unit pitch 14.7 um, with the other device rows at a width of their own so that they do not repack. rules.py spaces wide lines among themselves too and grows ties by a 256-sided polygon inside the 20 um circle.
     - rules.py finds the 132 on the old layout and none on the new. pytest: a both-wide pair on Metal1 to Metal5 and TopMetal2 for each width class, each failing its rule, and LU.b areas off axis beyond 20 um, one inside the kit's octagon. ``signoff run signoff/integ2.toml``: SIGNOFF PASS, area +0.27%.
   * - RW4
     - serious
     - avdd and vss are single 0.2 um Metal4 trunks of 110 to 260 ohm.
     - 5 um Metal4 trunks for avdd and vss with pins of that width, 1.2 um Metal3 supply tracks in every channel and a row of 24 vias where each meets its trunk. scripts/rails.py (``make rails``, run by ``make check``) measures from the drawn GDS the resistance from each pin along the trunk to the far end of every supply track that reaches a device, with the kit's typical sheet and via resistances, and the drop at a given current.
     - rails.py on the GDS of commit c5d5f26: 21.7 ohm for avdd and 24.1 ohm for vss (203 and 308 ohm on the layout of commit 26adbd2), 3.4 and 3.7 mV if integ2's whole 155 uA (integ2_offset at ff_hot) flowed to the far end; stated in the datasheet. pytest: a trunk and track of known size, a shield that carries no current, a missing pin and a missing file.
   * - RW5
     - serious
     - scripts/simnetlist.py drops every wiring capacitor under 0.5 fF, clock couplings too, and merging fingers moves junction area between nets.
     - Couplings from integ2's clock and logic nets (its logic ports and the gates that they drive) into o1, wg, c2t, c2b, v2, OTA2's cmref and the comparator's front end are kept at any size, as are C2's bottom-plate couplings onto its top plates. Merged devices carry the junction area and perimeter that Magic extracted on each net, summed per net because fingers swap drain and source. OTA2's pair keeps its instance names (RW8).
     - The script prints each net's wiring, junction area and perimeter against Magic's and fails if a junction moves by more than 0.1%: none moves (v2p +19.5%, vcmo +36%, c2bp and c2bn -22% before). 1073 of 3010 wiring capacitors kept, 484 of them under 0.5 fF. pytest: a merge across swapped drain and source, a 0.1 fF clock coupling kept and a quiet one dropped, garbled and missing input. integ2_trim at tt: span 21.915 against 21.916 mV, 148848 against 149438 iterations. On the redrawn integ2 (commit a01ddb1) the script keeps 1129 wiring capacitors (582 of them under 0.5 fF) and 14.54 of 14.65 pF, every net's junctions equal Magic's, and the 60 trim seeds all end (.ci/run of commit a01ddb1): -0.30 to 0.36, -0.31 to 0.40 and -0.34 to 0.44 mV at -40, 27 and 85 C, means +0.02, 0.00 and +0.02 mV, where the layout before the redraw left 57 that ended at -0.37 to 0.34 mV and 3 stops (.ci/run of commit 2f46c20).
   * - RW6
     - serious
     - Trim seeds stop with 'timestep too small' in the supply ramp at -40 C (seed 15 in the review's repeat, seed 2 of an eight-seed set with xtrtol = 7 at 0.621121 us).
     - Cause found on the reproducer (seed 2, -40 C, 1.08 V, xtrtol = 7, 1 us), with the Newton iterates of 508 nodes printed by a probe: one 50 ns step spans a chain of logic gates switching at low supply, the kit's compiled PSP model has no Newton limiting, so each stage overshoots the rails further until the node voltages become NaN, and ngspice starts every shorter retry from that iterate rather than from the last accepted point, so no step converges. Not fixed in the project: the remedies are a local build of the model with limiting (tried, and then the zero-supply operating point fails) or a retry from the accepted point in ngspice. xtrtol = 7 stays out.
     - Eight seeds at -40 C to 20 us: 2 stops with xtrtol = 7, none without it; tmax of 10 to 45 ns and a restart from the accepted state run the reproducer through. The trim bench of integ2 alone stops too (seed 12 at -40 C, 0.642 us), so integ1 is not needed for it. Pending (rv2_cause, offset_trimmed).
   * - RW7
     - minor
     - trim_span_drawn was referred to V1 (27.7 mV at tt).
     - integ2_trim refers the span to OTA2's input: the rate of V2 per 10 mV of threshold shift on OTA2's pair (delvto), in place of 10 mV on V1.
     - ``signoff run signoff/integ2.toml`` (14.7 um pitch): 21.92, 19.53 and 22.11 mV at tt, ss_cold and ff_hot, against at least 16 mV.
   * - RW8
     - serious
     - The 0.3 uA current plant at o1p/o1n is not 5 mV at the input (5.59 mV at ss_cold, 4.46 mV at ff_hot) and shrinks as avdd rises. The DAC LSB follows the core current (+6.7 to +10.2% from 1.08 to 1.32 V).
     - The plant is a +5 mV delvto on OTA2's pair device on o1p. scripts/simnetlist.py names the merged pair devices xota.xpairp and xota.xpairn, so the same alter reaches the extracted integ2. The bias core's degenerated device and its PMOS mirror are cascoded (design notes, Bias).
     - trim at tt with and without the plant (extracted): code 38 against 31, 7 LSB against 7.1 expected from the 21.9 mV span, untrimmed -4.86 against +0.16 mV. Own rows at OTA2's input: slow ramp 0.90, -0.27 and 0.27 mV at tt, ss_cold and ff_hot, supply move 0.58, 0.20 and 0.49 mV (.ci/run of commit 7e4a2f9). bias_supply: core current +0.39, +0.40 and +0.38% from 1.08 to 1.32 V at tt, ss_cold and ff_hot; trimdac at both supplies: LSB +2.4, +3.1 and +1.9%, against +8.3, +10.2 and +6.7% (``signoff sim``, schematic); the LSB's remaining change is listed (rw8_lsb). With the cascoded core and the redrawn integ2 (.ci/run of commit a01ddb1): supply move 0.50, 0.14 and 0.42 mV and slow ramp -0.24, 0.00 and 0.43 mV at tt, ss_cold and ff_hot, read at OTA2's input; start-up 2.02, 2.05 and 2.01 us.
   * - RW9
     - minor
     - The trim record held 5.4 us after done and 5.5 us after the override, and one whole run took 22500 s of ngspice time.
     - The override comes four cycles after done and the record stops four cycles after it (benches/override.inc, ``stop when``). The locked trim bench holds integ2 with its bias, clock generator and calibration logic, V1 at VCMO through 200 ohm; the whole filter keeps DR4's guard as the own row offset_trimmed_whole_filter (trim_filter bench) at the three corners.
     - One trim run at tt: 95398 iterations, 20876 accepted timepoints, 205.9 s before (whole filter, old record); 83986, 18445 and 129.5 s after (integ2 bench). The whole filter with the new record trims to the same code, and to within 0.006 mV of the integ2 bench, at every corner. .ci/run of commit 7e4a2f9: 37 minutes on 8 cores, 18635 s of ngspice time (8191 s in the 69 trim runs against about 14400 s before), about 155 minutes on 2 cores, over the 12000 s aim (pending, run_cost).
   * - RW10
     - serious
     - Phase lines couple into OTA2's CMFB (cmref 29.5 fF to phi1) and unequally into the C2 plates.
     - As RW2: the phase lines reach cmref and cmfb only through the foot switches' own gates, the CMFB nodes run between vss shields, and every coupling from a phase line or a C2 bottom plate onto c2tp has its twin onto c2tn. couplings.py counts C2's bottom plates as aggressors onto its top plates and lists a victim without a twin (cmref, cmfb, the comparator's source) alone.
     - couplings.py, commit c5d5f26: c2bp to c2tn 0.367 fF against c2bn to c2tp 0.364 fF (90.3 against 16.0 before), phi1 and phi1b into cmref 2.67 and 2.49 fF (29.6 fF from phi1 before), phi2 and phi2b into cmfb 1.72 and 2.05 fF. integ2_offset at code 32, OTA2's output common mode against VCMO (tt, nominal, bias before its cascode): -8 and -44 mV at 1.08 and 1.32 V on the old layout, +10.5 and -11.9 mV redrawn, +2.4 and -8.4 mV on the schematic; commit c5d5f26 with the cascoded bias: +10.2 and -14.2 mV, and -22.2 mV at ff_hot.
   * - RW11
     - minor
     - The clock generator's poly resistors were suspected for the stops.
     - None. RW6 found the cause in the compiled MOS model and the retry, not in the resistors.
     - RW6's runs.
   * - RP1
     - serious
     - The 12000 s budget cannot close as first planned: the trims at trtol 1 are its floor, and the new transistor rows would add about 3900 s.
     - scripts/runcost.py counts every ngspice run of the .ci/run, the command benches' decks included (a deck NAME.sp with its NAME.log). The levers are tried by counts (RP2); the budget not reached stays listed.
     - pytest: deck and command-bench logs summed by bench, a post script's log left out, a run without rusage listed, a missing folder failing. The whole .ci/run's ngspice time by bench: README (listed, run_cost).
   * - RP2
     - serious
     - trtol at 3 or 7 brings back the simulator stops on binding rows.
     - The lever (xtrtol = 7 with 20 ns steps) was tried after the eight-seed set and is not taken: every whole-filter and trim deck keeps trtol at 1.
     - Copy of commit 81910e1 (design notes, Simulator stops): the eight-seed set at -40 C, 1.08 V, tt ended without a stop, 37% fewer iterations, offsets within 0.004 mV; the whole trim bench at tt then stopped 3 of 63 runs and the ring at ss_cold stopped at 18.08 us.
   * - RP3
     - serious
     - The first noise budget did not fit the supply, C3 cannot reach its first budget above 2kT/C3, and a nulling resistor near 1/gm2 in OTA1 costs its phase margin.
     - OTA2 at twice its pair current with 4 pF and half its nulling resistor; both OTAs' output current sources in strong inversion on a diode of their own; OTA1 at its current. The noise bench prints the device groups of every held source from ngspice's noise summary and fails on a summary that it cannot read or whose parts do not add up to the total.
     - ``signoff sim signoff/pritone.toml noise`` at the three corners (commit 81910e1 with the bench's block currents, integ2 extracted): 399.1, 302.9 and 471.9 nV/rtHz at tt, ss_cold and ff_hot (closed form 385.6, 290.3 and 457.0), against 492, 363 and 585 before. Held at ff_hot: C3 14782, CA 1379, CB 1089 uV2 against the budget's 16200, 1100 and 1000; CA and CB stay listed (rp3_budget), with OTA1's nulling resistors and loads named next by the breakdown. Supply 258.6 uA at tt (tone), against the plan's 266. pytest: planted densities in a raw file give their shares, and a cut, missing or text summary, one without devices and parts that miss the total fail.
   * - RP4
     - serious
     - At Q 8 the 0.15 Vpp input drives V1 past its swing.
     - Not built: the programmable Q is the specification's later work.
     - None yet (listed, rp4_rp6_rp9).
   * - RP5
     - serious
     - A deck of two channels costs about twice a deck of one.
     - Not built: the second channel is the specification's later work.
     - None yet (listed, rp5).
   * - RP6
     - minor
     - A mode change between phases can leave a one-off error of a few mV.
     - Not built (programmable Q).
     - None yet (listed, rp4_rp6_rp9).
   * - RP7
     - minor
     - A DAC span held at 18 to 19 mV cannot hold at every corner, and 18 mV at tt puts the lowest seed under 16 mV.
     - The DAC's unit current doubles with OTA2's pair current (five unit diodes in place of ten, replica pair at l = 0.5 um), so the span referred to OTA2's input keeps its value.
     - ``signoff sim signoff/pritone.toml trimdac --corner tt`` (schematic, commit 81910e1): span 22.33 mV, 19.04 mV at the lowest of the 20 seeds, carries 0.77 to 1.10 LSB; 20.73 to 22.33 mV over the three corners on the same design. ``signoff run signoff/integ2.toml``: SIGNOFF PASS, trim_span_drawn included.
   * - RP8
     - minor
     - The plan's f0 figures at Q 4 disagreed with the ring.
     - Text removed from the plan.
     - None.
   * - RP9
     - minor
     - pritone2 had no qlow or qhigh port.
     - Not built (programmable Q, second channel).
     - None yet (listed, rp4_rp6_rp9).
   * - RP10
     - minor
     - The OTA2 change sits inside the drawn integ2, so its LVS would fail without a redraw.
     - integ2 redrawn by scripts/layout_integ2.py and extracted in the same change as the OTA2 and DAC sizes.
     - Commit 81910e1: ``signoff run signoff/integ2.toml`` SIGNOFF PASS (DRC, LVS, extraction, the planted gate-pad fault); scripts/rules.py clean; couplings.py 0 of 284 pairs over 0.05 fF, worst 0.049 fF; rails.py 22.3 ohm for avdd and 24.6 ohm for vss, 3.5 and 3.8 mV at 155 uA; simnetlist 196 transistors, 15757 of 15880 fF kept.
