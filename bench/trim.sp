gunradar mixer trim: IIP3 at the chosen code and at code 0
.include bench/mixer.inc
.include bench/lo.inc

.param p_tone_dbm = -25
.param a_tone = {sqrt(8*100*1e-3*pwr(10, p_tone_dbm/10))}
.param f_one = {f_lo + 20e6}
.param f_two = {f_lo + 30e6}

vone_p src_p mid_p sin(0 {a_tone/2} {f_one})
vtwo_p mid_p 0 sin(0 {a_tone/2} {f_two})
vone_n src_n mid_n sin(0 {-a_tone/2} {f_one})
vtwo_n mid_n 0 sin(0 {-a_tone/2} {f_two})
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

.options reltol=1e-5

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n)
set wr_singlescale
set wr_vecnames

* chosen code, as in twotone
tran 1p 130n 0 1p
linearize
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vsrc = v(src_p) - v(src_n)
wrdata trim_chosen.dat vif vrf vsrc
destroy all

* code 0 at a looser step; its IM3 is 5 dB or more above the chosen code's
alterparam trim_code = 0
reset
option reltol=3e-5
tran 2p 130n 0 2p
linearize
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vsrc = v(src_p) - v(src_n)
wrdata trim_off.dat vif vrf vsrc
.endc
.end
