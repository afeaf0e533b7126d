gunradar mixer two-tone level sweep with the least quad current
.include bench/mixer.inc
.include bench/lo.inc

.include bench/twotone.inc

.options reltol=1e-5

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n) @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xa1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xc1.msky130_fd_pr__pfet_01v8[id]
tran 1p 130n 0 1p
* current fed to the tp pair, main plus aux less bleed, so the LO crossings do not count
let quad_current = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xa1.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xc1.msky130_fd_pr__pfet_01v8[id]
meas tran quad_min min quad_current from=30n to=130n
let quad_min_ma = quad_min*1e3
echo "quad_min_ma = $&quad_min_ma"
linearize v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n)
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vsrc = v(src_p) - v(src_n)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vif vrf vsrc
.endc
.end
