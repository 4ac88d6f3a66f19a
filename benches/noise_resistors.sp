noise_resistors: thermal noise of the kit's poly resistors in .noise, against 4kTR and kT/C
.options num_threads=1

* rppd as in the ota's nulling resistor, rhigh as in its cascode replica
ippd 0 ppd dc 10u
xppd ppd 0 0 rppd w=1u l=46u b=0
xcppd ppd 0 cap_cmim w=25.82u l=25.82u
ihigh 0 high dc 2u
xhigh high 0 0 rhigh w=0.5u l=26u b=0
xchigh high 0 cap_cmim w=25.82u l=25.82u

vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0

.control
set wr_singlescale
set wr_vecnames
op
wrdata resistors_op.txt v(ppd) v(high)
noise v(ppd) vreference dec 40 1k 100g
setplot noise1
wrdata rppd.txt onoise_spectrum
noise v(high) vreference dec 40 1k 100g
setplot noise3
wrdata rhigh.txt onoise_spectrum
rusage all
.endc
.end
