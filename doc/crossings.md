# Crossing corners

The block benches run once, outside CI, at the crossings of the ranges that the specification's three corners leave out:

- ss_cold_typ: ss, -40 C, 1.08 V, typical resistors and capacitors
- ff_hot_low: ff, 85 C, 1.08 V, typical resistors and capacitors
- ss_passive_bcs: ss, 27 C, 1.2 V, resistors and capacitors bcs
- ff_passive_wcs: ff, 27 C, 1.2 V, resistors and capacitors wcs

dvdd equals vdd at each. The configuration is benches/crossings.toml; it lives outside signoff/ so that CI does not run it. Its binding rows copy the limits of the specification for the figures these benches print, and its stretch rows print further figures and gate nothing. The decision and non-overlap rows take the block's function as their bound: a right decision, phases that do not overlap.

The table comes from `python3 scripts/crossings.py benches/crossings.toml --out build/crossings --signoff signoff`, the command of `make crossings`, run on 2026-12-24. It runs `signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH/CORNER` once for each bench and corner, two at a time, writes build/crossings/results.md, and exits with 1 because of the two stops listed below. Every figure is from the schematic: kit transistors, MIM capacitors and poly resistors, with the wire loads that the decks estimate. None is from an extracted layout.

| bench | figure | limit | ss_cold_typ | ff_hot_low | ss_passive_bcs | ff_passive_wcs | status |
|---|---|---|---|---|---|---|---|
| ota_ac | OTA1 unity-gain bandwidth (MHz) | at least 5 | 11.89 | 6.65 | 8.31 | 8.78 | met |
| ota_ac | OTA2 unity-gain bandwidth (MHz) | at least 5 | 19.63 | 9.03 | 11.52 | 13.68 | met |
| ota_ac | OTA1 differential phase margin (deg) | at least 60 | 85.9 | 76.5 | 74.4 | 86.7 | met |
| ota_ac | OTA2 differential phase margin (deg) | at least 60 | 97.9 | 91.2 | 89.0 | 100.4 | met |
| ota_ac | OTA1 common-mode phase margin (deg) | at least 45 | 82.7 | 80.5 | 78.8 | 84.4 | met |
| ota_ac | OTA2 common-mode phase margin (deg) | at least 45 | 88.1 | 85.7 | 84.6 | 89.4 | met |
| ota_ac | OTA1 open-loop gain (dB) | none | 82.8 | 78.6 | 81.7 | 81.6 | printed |
| ota_ac | OTA2 open-loop gain (dB) | none | 81.3 | 76.5 | 79.9 | 79.5 | printed |
| tgate | switch residue, worst rising step (%) | at most 0.05 | 2.9e-6 | 1.7e-5 | 2.9e-6 | 2.6e-5 | met |
| tgate | switch residue, worst falling step (%) | at most 0.05 | 2.9e-6 | 2.6e-5 | 1.7e-6 | 1.3e-5 | met |
| startup | bias current within 2% after the fast ramp (us) | at most 10 | 2.00 | 1.91 | 1.92 | 1.89 | met |
| startup | ready after the start of the fast ramp (us) | none | 1.54 | 1.04 | 1.19 | 0.90 | printed |
| startup | bias output current (uA) | none | 7.04 | 12.30 | 11.05 | 10.04 | printed |
| startup | avdd at ready on the slow ramp (V) | none | 0.739 | 0.556 | 0.672 | 0.527 | printed |
| trimdac | trim span, mid code to code 0 (mV) | at least 16 | 18.02 | 24.33 | 18.90 | 25.73 | met |
| trimdac | trim span, mid code to code 63 (mV) | at least 16 | 18.02 | 24.33 | 18.90 | 25.73 | met |
| trimdac | trim step (mV) | none | 0.568 | 0.766 | 0.595 | 0.810 | printed |
| integ2_trim | trim span of integ2, smaller half (mV) | at least 16 | stopped | 23.68 | stopped | 25.10 | not measured at two corners |
| strongarm | decision on +1 mV | 1, stretch | 1 | 1 | 1 | 1 | met |
| strongarm | decisions on -1 mV | 1, stretch | 1 | 1 | 1 | 1 | met |
| strongarm | clock to output on 1 mV (ns) | none | 10.78 | 5.05 | 6.33 | 3.84 | printed |
| strongarm | differential kickback (mV) | none | 0.347 | 0.601 | 0.512 | 0.696 | printed |
| nocgen | non-overlap, smaller gap (ns) | at least 0, stretch | 11.28 | 8.64 | 7.95 | 10.25 | met |
| nocgen | early phase 1 lead (ns) | none | 5.03 | 3.65 | 3.54 | 3.97 | printed |
| nocgen | comparator clock after phase 2 (ns) | none | -0.42 | -0.30 | -0.36 | -0.26 | printed |

Every binding row that gave a value is met. Closest to its limit is the OTA1 unity-gain bandwidth at ff_hot_low, 6.65 MHz against at least 5. The comparator clock delay is negative at every corner: the comparator clock, on 100 fF, crosses mid-supply before phase 2, on 1 pF.

## Misses and stops

integ2_trim runs four transients, each from its own operating point: code 0, code 32, code 63, and code 32 with 10 mV of threshold shift on OTA2's pair (10 mV on V1 in the runs recorded here, before the span was referred to OTA2's input). A stop in any of them leaves the span without a value, and signoff voids the run.

- integ2_trim at ss_cold_typ: no figure. At code 0 and at code 63 ngspice found no operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, every node not held by a source read nan, and the transient stopped at its initial timepoint with 'timestep too small' at node xbias.nbias. Both code 32 transients ran.
- integ2_trim at ss_passive_bcs: no figure. Codes 0, 32 and 63 ran. The fourth transient found its operating point only by source stepping and stopped at 6.35 us with 'timestep too small' at node xbias.nbias.
- The same stops, at the same codes, times and node, come from a copy of the integ2 configuration holding these corners, run with `--schematic`, so they do not come from this configuration. That copy at the specification's ss_cold corner stops too: no operating point at code 0 and at code 63, and the code 32 transient stopped at 12.2 us with 'timestep too small' at node xbias.nbias. The stop is therefore not peculiar to the crossings.

No other bench stopped, and no binding row was missed.

## Mend

The integ2_trim stops came from the deck, which started the bias core from DC supplies. The deck now ramps its supplies from zero as the filter benches do, so the core starts through its start-up circuit. After that change the configuration signoff/integ2.toml gives 24.15 mV at ss_cold and 28.77 mV at ff_hot on the extracted integ2 (`signoff sim signoff/integ2.toml integ2_trim`, 2026-12-24). The two crossing corners were not run again with the changed deck.
