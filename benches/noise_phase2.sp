noise_phase2: phi2 equivalent of the filter, ota1 integrating, c2 reset, ota2 holding v2
* the default gmin of 1e-12 on every junction swamps the 1e9 ohm servos, and the operating point fails without 1e-15.
* with the cascoded bias core at ss_cold the seeded operating point needs the 1e13 ohm shunts as well
.options num_threads=1 gmin=1e-15 itl1=2000 rshunt=1e13
.param phase1=0 phase2=1
.include $ROOT/cells/integ1.spice
.include $ROOT/benches/noise_filter.inc

.control
set wr_singlescale
set wr_vecnames
set filetype=binary
op
wrdata levels_2.txt v(outp) v(outn) v(v2p) v(v2n) v(vcm) v(vcmi) v(xint1.vgp) v(xint1.vgn) v(xint2.wgp) v(xint2.wgn) i(vmeterbias) i(vmeter1) i(vmeter2)

* held at the end of phi2, with one density per device (points per summary 1)
noise v(ca) vreference dec 40 1k 100g 1
setplot noise1
wrdata ca_2.txt onoise_spectrum
write ca_2_devices.raw
noise v(c2) vreference dec 40 1k 100g 1
setplot noise3
wrdata c2_2.txt onoise_spectrum
write c2_2_devices.raw

* ota1 integrating: its virtual ground for the continuous flicker term
noise v(ground1) vreference dec 40 1k 100g
setplot noise5
wrdata ground1_2.txt onoise_spectrum
rusage all
.endc
.end
