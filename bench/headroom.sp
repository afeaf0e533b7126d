gunradar mixer headroom: load drop against the on-switch threshold, LO held
.include bench/mixer.inc

vlo_p lo_p_src 0 {vdd}
vlo_n lo_n_src 0 0
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.control
op
let load_drop = {vdd} - (v(if_p) + v(if_n))/2
let tp = v(xdut.xcore.tp)
echo "load_drop_v = $&load_drop"
echo "tp_v = $&tp"
.endc
.end
