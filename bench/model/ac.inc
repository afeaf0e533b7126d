* pins to gates and short-circuit transconductance at 2.45 GHz, LO held

* differential source, 100 ohm
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

* tp and tn held at their operating point by 1 F, current read through 0 V
chold_p xdut.xcore.tp hold_p 1
vhold_p hold_p 0 0
chold_n xdut.xcore.tn hold_n 1
vhold_n hold_n 0 0

.control
set num_threads=1
op
let tp = v(xdut.xcore.tp)
let tn = v(xdut.xcore.tn)
let gp = v(xdut.gp)
let ap = v(xdut.ap)
echo "fit: tp_v = $&tp"
echo "fit: tn_v = $&tn"
echo "fit: gp_v = $&gp"
echo "fit: ap_v = $&ap"

ac lin 1 2.45e9 2.45e9
let pins = v(rf_p) - v(rf_n)
let h_in = mag(pins/(v(src_p) - v(src_n)))
let h_g_p = mag(v(xdut.gp)/v(rf_p))
let h_g_n = mag(v(xdut.gn)/v(rf_n))
let aux_ratio_p = real(v(xdut.ap)/v(xdut.gp))
let aux_ratio_n = real(v(xdut.an)/v(xdut.gn))
let g1_p = mag(i(vhold_p)/v(xdut.gp))
let g1_n = mag(i(vhold_n)/v(xdut.gn))
echo "fit: h_in = $&h_in"
echo "fit: h_g_p = $&h_g_p"
echo "fit: h_g_n = $&h_g_n"
echo "fit: aux_ratio_p = $&aux_ratio_p"
echo "fit: aux_ratio_n = $&aux_ratio_n"
echo "fit: g1_p = $&g1_p"
echo "fit: g1_n = $&g1_n"
.endc
