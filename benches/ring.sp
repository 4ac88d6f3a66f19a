pritone whole filter ringing after a step
.include $ROOT/benches/ring.inc

.control
* 250 samples after done at its latest, near 17 us, and the two periods that the measure skips
tran 50n 266u
rusage all
wrdata ring.txt v(outp)-v(outn) v(clk) v(done)
.endc
.end
