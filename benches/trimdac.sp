trimdac: input-referred offset of one ota2 and its dac, the code stepped within the run
.options num_threads=1
.csparam bitlevel={dvdd}

* supply, bias block and bit levels
vsupply avdd 0 {vdd}
xbias avdd 0 vcmo vcmi ibota ibdac ibspare pbias ready bias
xspare ibspare ibspare avdd avdd sg13_lv_pmos w=20u l=2u ng=4

* clocks held in phi2
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* bits, set by alter between sweeps
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vhalf bhalf 0 0

* open loop; cmfb is held at its refreshed state, cmref + vocm - vcmo
vdifference difference 0 0
xota gp gn outp outn o1p o1n cmfb ibota vcmo phi1 phi1b phi2 phi2b avdd 0 ota
xdac b0 b1 b2 b3 b4 b5 bhalf o1p o1n ibdac pbias avdd 0 trimdac
einputp gp vcmi difference 0 0.5
einputn gn vcmi difference 0 -0.5
bservo cmfb 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(xota.cmref)

.control
* code 0, 15, 16, 31, 31 with half, 32, 47, 48, 63 with half
let codes = vector(9)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 16
let codes[3] = 31
let codes[4] = 31
let codes[5] = 32
let codes[6] = 47
let codes[7] = 48
let codes[8] = 63
let halves = vector(9)*0
let halves[4] = 1
let halves[8] = 1
let offsets = vector(9)
let index = 0
while index < 9
  let code = codes[index]
  let bit = 0
  let weight = 1
  foreach source vb0 vb1 vb2 vb3 vb4 vb5
    let level = bitlevel*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter $source dc = $&level
    let weight = weight*2
  end
  let level = bitlevel*halves[index]
  alter vhalf dc = $&level
  * coarse sweep, then 5 uv steps across its crossing
  dc vdifference -40m 40m 200u
  let output = v(outp) - v(outn)
  meas dc coarse when output=0
  let low = coarse - 300u
  let high = coarse + 300u
  set low = "$&low"
  set high = "$&high"
  destroy all
  dc vdifference $low $high 5u
  let output = v(outp) - v(outn)
  meas dc crossing when output=0
  let offsets[index] = crossing
  destroy all
  let index = index + 1
end
let middle = (offsets[4] + offsets[5])/2
let span_low_mv = abs(offsets[0] - middle)*1e3
let span_high_mv = abs(offsets[8] - middle)*1e3
* 127 half steps from code 0 to code 63 with half
let lsb = (offsets[8] - offsets[0])/63.5
let lsb_mv = abs(lsb)*1e3
let carry15_lsb = (offsets[2] - offsets[1])/lsb
let carry31_lsb = (offsets[5] - offsets[3])/lsb
let carry47_lsb = (offsets[7] - offsets[6])/lsb
let middle_mv = middle*1e3
print span_low_mv span_high_mv lsb_mv carry15_lsb carry31_lsb carry47_lsb middle_mv
rusage all
.endc
.end
