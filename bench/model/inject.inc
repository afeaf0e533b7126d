* switching gain and quad-side compression: a tone of current sunk from tp and tn at one level,
* LO running, transconductor in place, RF source at rest

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

isink_p xdut.xcore.tp 0 dc 0 sin(0 {i_inj} {f_lo + 20e6})
isink_n xdut.xcore.tn 0 dc 0 sin(0 {-i_inj} {f_lo + 20e6})

.options reltol=1e-4

.control
set num_threads=1
save v(if_p) v(if_n)
tran 5p 80n 0 5p
linearize
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata inject.dat vif
.endc
