gunradar mixer headroom: load drop against the on-switch threshold, LO held
.include bench/mixer.inc

.include bench/lo_held.inc

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.control
op
let load_drop = {vdd} - (v(if_p) + v(if_n))/2
let load_drop_side = {vdd} - min(v(if_p), v(if_n))
let tp = v(xdut.xcore.tp)
echo "load_drop_v = $&load_drop"
echo "load_drop_side_v = $&load_drop_side"
echo "tp_v = $&tp"
.endc
.end
