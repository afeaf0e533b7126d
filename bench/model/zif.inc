* IF output impedance: a small 20 MHz current from if_n into if_p, LO running, RF source at rest

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

iprobe if_n if_p dc 0 sin(0 10u 20e6)

.options reltol=1e-4

.control
set num_threads=1
save v(if_p) v(if_n)
tran 5p 80n 0 5p
linearize
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata zif.dat vif v(if_p) v(if_n)
.endc
