noise_phase1: phi1 equivalent of the filter, ota1 holding v1 while c2 samples it, ota2 integrating
* the default gmin of 1e-12 on every junction swamps the 1e9 ohm servos, and the operating point fails without 1e-15.
* with the cascoded bias core at ss_cold the seeded operating point needs the 1e13 ohm shunts as well
.options num_threads=1 gmin=1e-15 itl1=2000 rshunt=1e13
.param phase1=1 phase2=0
.include $ROOT/cells/integ1.spice
.include $ROOT/benches/noise_filter.inc

.control
set wr_singlescale
set wr_vecnames
set filetype=binary
op
wrdata levels_1.txt v(outp) v(outn) v(v2p) v(v2n) v(vcm) v(vcmi) v(xint1.vgp) v(xint1.vgn) v(xint2.wgp) v(xint2.wgn) i(vmeterbias) i(vmeter1) i(vmeter2)

* held at the end of phi1, with one density per device (points per summary 1)
noise v(cin) vreference dec 40 1k 100g 1
setplot noise1
wrdata cin_1.txt onoise_spectrum
write cin_1_devices.raw
noise v(cd) vreference dec 40 1k 100g 1
setplot noise3
wrdata cd_1.txt onoise_spectrum
write cd_1_devices.raw
noise v(c3) vreference dec 40 1k 100g 1
setplot noise5
wrdata c3_1.txt onoise_spectrum
write c3_1_devices.raw
noise v(cb) vreference dec 40 1k 100g 1
setplot noise7
wrdata cb_1.txt onoise_spectrum
write cb_1_devices.raw

* ota2 integrating: its virtual ground for the continuous flicker term
noise v(ground2) vreference dec 40 1k 100g
setplot noise9
wrdata ground2_1.txt onoise_spectrum
rusage all
.endc
.end
