gunradar mixer one tone at LO + 20 MHz: gain against input level, for the compression point
.include bench/mixer.inc
.include bench/lo.inc

.param p_tone_dbm = -25
.param tone_dbm = {p_tone_dbm}
.param a_tone = {sqrt(8*100*1e-3*pwr(10, tone_dbm/10))}
vone_p src_p 0 sin(0 {a_tone/2} {f_lo + 20e6})
vone_n src_n 0 sin(0 {-a_tone/2} {f_lo + 20e6})
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

.options reltol=1e-4

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n)
tran 5p 130n 0 5p
linearize
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vsrc = v(src_p) - v(src_n)
set wr_singlescale
set wr_vecnames
wrdata one_tone.dat vif vrf vsrc
.endc
.end
