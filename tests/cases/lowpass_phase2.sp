lowpass_phase2: first-order sc low-pass, phase 2, the on switch M2 joining C1 to C2 at the output
.options num_threads=1
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0
c1 top 0 51p
ron2 top output 18.4k
c2 output 0 45p
* both plates float at dc: noiseless 1e15 ohm give the operating point a path, with poles near 10 uHz
rtop top 0 1e15 noisy=0
routput output 0 1e15 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(output) vinput dec 40 1 10g
setplot noise1
wrdata lowpass_c2.txt onoise_spectrum
.endc
.end
