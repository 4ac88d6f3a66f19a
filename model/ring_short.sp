pritone whole filter ringing after a step, the model's short record
.include $ROOT/benches/ring.inc

.control
* 32 samples after done at its latest, near 17 us, and the two periods that the measure skips.
* the step bound stays at the print step, so the record is the start of the ring bench's own
tran 50n 53u
rusage all
wrdata ring.txt v(outp)-v(outn) v(clk) v(done)
.endc
.end
