* wrdata format case for the measurement tests
vsrc src 0 sin(0 1 1g)
rsrc src rf 100
rterm rf 0 100
vif if 0 sin(0.125 0.05 2g)
.tran 10p 4n
.control
run
linearize
set wr_singlescale
set wr_vecnames
let vsrc = v(src)
let vrf = v(rf)
let vif = v(if)
wrdata ngspice_wrdata.dat vif vrf vsrc
.endc
.end
