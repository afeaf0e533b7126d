gunradar mixer LO at the quad gates: edges, crossing, tp sag
.include bench/mixer.inc
.include bench/lo.inc

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.options reltol=1e-4

.control
* the tp pair's switches, finger by finger
save v(vdd) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.xcore.tp)
foreach finger 1 2 3 4 5 6
  save @m.xdut.xcore.xq1.x{$finger}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xq2.x{$finger}.msky130_fd_pr__nfet_01v8[id]
end
tran 1p 12.1n 0 1p
let ga = v(xdut.xcore.ga)
let gb = v(xdut.xcore.gb)
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran rise trig ga val=low rise=20 targ ga val=high rise=20
meas tran fall trig ga val=high fall=20 targ ga val=low fall=20
meas tran cross_time when ga=gb rise=20
meas tran crossing find ga at=cross_time
meas tran tp_min min v(xdut.xcore.tp) from=7.755n to=11.837n
let tail = 0*v(vdd)
foreach finger 1 2 3 4 5 6
  let tail = tail + @m.xdut.xcore.xq1.x{$finger}.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xq2.x{$finger}.msky130_fd_pr__nfet_01v8[id]
end
meas tran tail_min min tail from=7.755n to=11.837n
meas tran tail_avg avg tail from=7.755n to=11.837n
let rise_ps = rise*1e12
let fall_ps = fall*1e12
let crossing_v = crossing
let tp_min_v = tp_min
let tail_min_ma = tail_min*1e3
let tail_avg_ma = tail_avg*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "crossing_v = $&crossing_v"
echo "tp_min_v = $&tp_min_v"
echo "tail_min_ma = $&tail_min_ma"
echo "tail_avg_ma = $&tail_avg_ma"
.endc
.end
