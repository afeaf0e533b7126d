* quad side's third order: two tones of current sunk from tp and tn at the two-tone test's
* level, LO running, transconductor in place, RF source at rest

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

isink_one_p xdut.xcore.tp 0 dc 0 sin(0 {i_inj} {f_lo + 20e6})
isink_two_p xdut.xcore.tp 0 dc 0 sin(0 {i_inj} {f_lo + 30e6})
isink_one_n xdut.xcore.tn 0 dc 0 sin(0 {-i_inj} {f_lo + 20e6})
isink_two_n xdut.xcore.tn 0 dc 0 sin(0 {-i_inj} {f_lo + 30e6})

* At tt (extracted core) this deck gave the IM3 product 57.93 dBc below the wanted tone at
* reltol 1e-4 and a 5 ps step, against 57.87 dBc at 1e-5 and 1 ps, which took five times as long.
.options reltol=1e-4

.control
set num_threads=1
save v(if_p) v(if_n)
tran 5p 130n 0 5p
linearize
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata inject_two.dat vif
.endc
