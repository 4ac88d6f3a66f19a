integ1 settling after a large step, with its clock generator and bias
* the inputs alone reach about 0.2 V at ss_cold (2 pF against 10.5 pF, rail to rail), so v2,
* which enters through c3 in the same phase, steps too and the two add to about 0.3 V
.options num_threads=1 method=gear reltol=1e-4
.param ramp=2u release=6u instep=0.8 v2step=0.7
.param period=976.5625n
.param sample={10*period} stretch={10.75*period} tstop={14*period}
.csparam tstop={tstop}
.csparam sample={sample}
.csparam period={period}
.include $ROOT/cells/integ1.spice

* supplies ramp from zero, reset held until release
vvss vss 0 0
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+2n} 0)

* clock through a kit buffer on dvdd; it stays low from the integrating phase after the step,
* which holds phase 2 on so that the output reaches its final value
vclockpulse clockpulse 0 pulse(0 {dvdd} 0 1n 1n 487.28125n {period})
bclock clocksource 0 v = v(clockpulse)*u({stretch} - time)
rclock clocksource clockin 50
xclockbuffer clk clockin dvdd vss sg13g2_buf_1
xclock clk vss phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cmpclk avdd vss nocgen
ccmpclk cmpclk vss 100f

* phase wire along both integrators
cwp1 phi1 vss 150f
cwp1b phi1b vss 150f
cwp1e phi1e vss 150f
cwp2 phi2 vss 150f
cwp2b phi2b vss 150f
cwp2e phi2e vss 150f

* bias, with the ota2 and trim dac inputs as diodes
xbias avdd vss vcmo vcmi ib1 ib2 ib3 pbias ready bias
xload2 ib2 ib2 avdd avdd sg13_lv_pmos w=8u l=1u ng=2
xload3 ib3 ib3 avdd avdd sg13_lv_pmos w=8u l=1u ng=2
cloadv vcmo vss 10p

* input step while phase 1 is off, sampled in phase 1 of cycle 10
binp inp_s 0 v = v(vcmo) + {instep/2}*u(time - {sample - period/4})
binn inn_s 0 v = v(vcmo) - {instep/2}*u(time - {sample - period/4})
rinp inp_s inp 200
rinn inn_s inn 200

* integ2 outputs, ideal, stepping against the inputs so that both move outp up
bv2p v2p 0 v = v(vcmo) - {v2step/2}*u(time - {sample - period/4})
bv2n v2n 0 v = v(vcmo) + {v2step/2}*u(time - {sample - period/4})

xdut inp inn v2p v2n outp outn vcmo vcmi ib1 rst phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd vss integ1

* integ2's c2 in phase 1, onto an ideal virtual ground at vcmi
bground ground 0 v = v(vcmi)
xc21p outn c2bp phi1 phi1b avdd vss tgate wn=10u wp=10u
xc22p vcmo c2bp phi2 phi2b avdd vss tgate wn=10u wp=10u
xc21n outp c2bn phi1 phi1b avdd vss tgate wn=10u wp=10u
xc22n vcmo c2bn phi2 phi2b avdd vss tgate wn=10u wp=10u
xc2p ground c2bp cap_cmim w=34.02u l=34.02u
xc2n ground c2bn cap_cmim w=34.02u l=34.02u

* pad load
cloadp outp vss 1p
cloadn outn vss 1p

.save v(outp) v(outn) v(clk) v(phi2e) v(avdd)
.control
tran 1n $&tstop 0 2n
rusage all
let out = v(outp) - v(outn)
let mid = 0.5*v(avdd)

* phase 2 of cycle 10: its start, and its nominal end one period after that of cycle 9
let search = sample - 20n
meas tran clock_rise when v(clk)=mid rise=1 from=$&search
meas tran early_fall when v(phi2e)=mid fall=1 from=$&clock_rise
meas tran phase_start when v(phi2e)=mid rise=1 from=$&clock_rise
let phase_end = early_fall + period
let drift_time = tstop - period
meas tran out_start find out at=$&phase_start
meas tran out_end find out at=$&phase_end
meas tran out_final find out at=$&tstop
meas tran out_drift find out at=$&drift_time

* error at the nominal end and time to 0.01 % of the step
let step_v = out_final - out_start
let error_pct = 100*(out_end - out_final)/step_v
let drift_pct = 100*(out_final - out_drift)/step_v
let deviation = abs(out - out_final) - 1e-4*abs(step_v)
meas tran settled when deviation=0 cross=last from=$&phase_start
let settle_ns = (settled - phase_start)*1e9
let phase_ns = (phase_end - phase_start)*1e9
print step_v error_pct settle_ns phase_ns drift_pct
.endc
.end
