strongarm input-referred offset by a binary search at avdd/2
.options num_threads=1
.options method=gear reltol=1e-4
.param period=976.5625n

* supply
vavdd avdd 0 {vdd}
vss vss 0 0

* clock through a kit buffer, as from the clock generator
vclock clocksource 0 pulse(0 {vdd} 100n 1n 1n {period/2-1n} {period})
rclock clocksource clockin 100
xclockbuffer clk clockin avdd vss sg13g2_buf_1

* input: inp - inn is the trial value plus a preset that sets the first decision
vcm common 0 {vdd/2}
vtrial trial 0 dc 0
vpreset diff trial pwl(0 0 1 0)
einp sourcep common diff 0 0.5
einn sourcen common diff 0 -0.5
* ota2 output: open loop, 4 pF per side
rinp sourcep inp 10k
rinn sourcen inn 10k
cinp inp vss 4p
cinn inn vss 4p

xdut inp inn clk outp outn avdd vss strongarm

* kit buffer input and wire
cloadp outp vss 20f
cloadn outn vss 20f

.control
* the decision depends on the one before it, so each trial makes a first decision at the
* preset of -16 or +16 mV, which is gone before the second clk edge, and reads the second
set unresolved = 0
set outside = 0

foreach preset -16m 16m
  alter @vpreset[pwl] = [ 0 $preset 650n $preset 660n 0 ]

* the far end of the range must decide against the preset
  let far = 0 - ($preset)
  set far = $&far
  alter @vtrial[dc] = $far
  tran 0.5n 2u
  let up = v(outp)[length(v(outp))-1] gt 0.5*v(avdd)[0]
  let down = v(outn)[length(v(outn))-1] gt 0.5*v(avdd)[0]
  let wrong = (up eq down) | (up eq ($far lt 0))
  if wrong
    set outside = 1
  end
  destroy all

* bisection: 32 mV down to 31 uV
  set low = -16m
  set high = 16m
  repeat 10
    let trial = ($low + $high)/2
    set trial = $&trial
    alter @vtrial[dc] = $trial
    tran 0.5n 2u
    let up = v(outp)[length(v(outp))-1] gt 0.5*v(avdd)[0]
    let down = v(outn)[length(v(outn))-1] gt 0.5*v(avdd)[0]
    if up eq down
      set unresolved = 1
    end
    if up
      set high = $trial
    else
      set low = $trial
    end
    destroy all
  end
  let threshold = ($low + $high)/2
  if $preset lt 0
    set afterlow = $&threshold
  else
    set afterhigh = $&threshold
  end
end

* an offset outside the range prints no offset_mv, so that its row fails
if $outside = 0 & $unresolved = 0
  let offset_mv = 1e3*($afterlow + $afterhigh)/2
  let memory_mv = 1e3*($afterhigh - $afterlow)
  let step_mv = 1e3*32m/1024
  print offset_mv memory_mv step_mv
else
  echo "no offset: a decision at the end of the range went the wrong way, or one was not complementary"
end
rusage all
.endc
.end
