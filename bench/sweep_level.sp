gunradar mixer two-tone level sweep with the least quad current
.include bench/mixer.inc
.include bench/lo.inc

.include bench/twotone.inc

.options reltol=1e-5

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n)

* tp side, finger by finger: main 25, aux 30, bleed cascode 48
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  save @m.xdut.xcore.xm1.x{$finger}.msky130_fd_pr__nfet_01v8[id]
end
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  save @m.xdut.xcore.xa1.x{$finger}.msky130_fd_pr__nfet_01v8[id]
end
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48
  save @m.xdut.xcore.xc1.x{$finger}.msky130_fd_pr__pfet_01v8[id]
end

tran 1p 130n 0 1p
* current fed to the tp pair, main plus aux less bleed, so the LO crossings do not count
let quad_current = 0*v(if_p)
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let quad_current = quad_current + @m.xdut.xcore.xm1.x{$finger}.msky130_fd_pr__nfet_01v8[id]
end
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let quad_current = quad_current + @m.xdut.xcore.xa1.x{$finger}.msky130_fd_pr__nfet_01v8[id]
end
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48
  let quad_current = quad_current - @m.xdut.xcore.xc1.x{$finger}.msky130_fd_pr__pfet_01v8[id]
end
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
