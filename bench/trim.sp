gunradar mixer trim: IIP3 at the chosen code and at code 0
.include bench/mixer.inc
.include bench/lo.inc

.include bench/twotone.inc

.options reltol=1e-5 klu

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n)
set wr_singlescale
set wr_vecnames

* chosen code, as in twotone
tran 2p 130n 0 2p
linearize
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vsrc = v(src_p) - v(src_n)
wrdata trim_chosen.dat vif vrf vsrc
destroy all

* code 0 at a looser reltol, within 0.002 dB of its IIP3 at 1e-5 and a 1 ps step (tt)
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
