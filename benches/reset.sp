pritone held in reset with an ota1 offset, vcmo against its value without the offset
.param ramp=2u move=1 vdd_after={vdd}
.include $ROOT/benches/filter.inc

* logic in reset: rst and clr high, comparator clock off, code zero
xrstbuf rst dvdd dvdd vss sg13g2_buf_1
xclrbuf clr dvdd dvdd vss sg13g2_buf_1
xcmpenbuf cmpen vss dvdd vss sg13g2_buf_1
xhalfbuf half vss dvdd vss sg13g2_buf_1
xtrimbuf0 trim0 vss dvdd vss sg13g2_buf_1
xtrimbuf1 trim1 vss dvdd vss sg13g2_buf_1
xtrimbuf2 trim2 vss dvdd vss sg13g2_buf_1
xtrimbuf3 trim3 vss dvdd vss sg13g2_buf_1
xtrimbuf4 trim4 vss dvdd vss sg13g2_buf_1
xtrimbuf5 trim5 vss dvdd vss sg13g2_buf_1

* inputs at the front end's common mode
binp inp_s 0 v=v(avdd)/2
binn inn_s 0 v=v(avdd)/2

.save v(vcm) v(outp) v(outn) i(vavdd)
.control
* steps bounded at 10 ns: with the default 20 ns the planted run at ss_cold stopped in the supply ramp
* (design notes, Simulator stops)
tran 20n 10u 0 10n
meas tran vcm_clean avg v(vcm) from=9u to=10u
set clean = $&vcm_clean
* 20 mv on ota1, four times the offset that saturates it open loop
let planted = @n.xdut.xint1.xota.xpairp.nsg13_lv_pmos[delvto] + 20m
alter @n.xdut.xint1.xota.xpairp.nsg13_lv_pmos[delvto] = $&planted
tran 20n 10u 0 10n
meas tran vcm_offset avg v(vcm) from=9u to=10u
let outdiff = v(outp) - v(outn)
meas tran out_offset avg outdiff from=9u to=10u
let vcmo_shift_mv = 1e3*abs(vcm_offset - $clean)
let ota1_out_mv = 1e3*out_offset
echo "vcmo_shift_mv = $&vcmo_shift_mv"
echo "ota1_out_mv = $&ota1_out_mv"
rusage all
.endc
.end
