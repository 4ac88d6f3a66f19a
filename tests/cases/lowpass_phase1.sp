lowpass_phase1: first-order sc low-pass, phase 1, the on switch M1 charging C1 from the input
.options num_threads=1
vinput input 0 dc 0 ac 1
ron1 input top 14.2k
c1 top 0 51p

.control
set wr_singlescale
set wr_vecnames
noise v(top) vinput dec 40 1 10g
setplot noise1
wrdata lowpass_c1.txt onoise_spectrum
.endc
.end
