* LO held: pins to gates and short-circuit transconductance at 2.45 GHz and 1 MHz, then the
* quad's held state from test currents sunk from tp and tn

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

* bleed bias force, open until the held-state runs, and the test currents
rforce_bp xdut.vbp force_bp 1e12
vforce_bp force_bp 0 0
isink_p xdut.xcore.tp 0 0
isink_n xdut.xcore.tn 0 0

.control
set num_threads=1
op
let tp = v(xdut.xcore.tp)
let tn = v(xdut.xcore.tn)
let gp = v(xdut.gp)
let ap = v(xdut.ap)
let ifp = v(if_p)
let ifn = v(if_n)
echo "fit: tp_v = $&tp"
echo "fit: tn_v = $&tn"
echo "fit: gp_v = $&gp"
echo "fit: ap_v = $&ap"
echo "fit: held_if_p = $&ifp"
echo "fit: held_if_n = $&ifn"
let value = v(xdut.vbp)
set bp0 = $&value
let value = v(vdd)
set vdd0 = $&value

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
let value = mag(i(vhold_p)/v(rf_p))
set pins_p = $&value
let value = mag(i(vhold_n)/v(rf_n))
set pins_n = $&value

* pins to tp current below the coupling high-pass, against the same at 2.45 GHz
ac lin 1 1e6 1e6
let hp_ratio_p = mag(i(vhold_p)/v(rf_p))/$pins_p
let hp_ratio_n = mag(i(vhold_n)/v(rf_n))/$pins_n
echo "fit: hp_frequency = 1e6"
echo "fit: hp_ratio_p = $&hp_ratio_p"
echo "fit: hp_ratio_n = $&hp_ratio_n"

* held state, lo_p high then low, with the bleed bias held so that the load-drop loop stays
* still under the test currents
alter vforce_bp dc = $bp0
alter rforce_bp = 1e-3
op
let base_p = v(if_p)
let base_n = v(if_n)
set base_p = $&base_p
set base_n = $&base_n
alter isink_p dc = 10u
op
let drop_p = $base_p - v(if_p)
let drop_n = $base_n - v(if_n)
echo "fit: high_tp_p = $&drop_p"
echo "fit: high_tp_n = $&drop_n"
alter isink_p dc = 0
alter isink_n dc = 10u
op
let drop_p = $base_p - v(if_p)
let drop_n = $base_n - v(if_n)
echo "fit: high_tn_p = $&drop_p"
echo "fit: high_tn_n = $&drop_n"
alter isink_n dc = 0
alter vlo_p dc = 0
alter vlo_n dc = $vdd0
op
let base_p = v(if_p)
let base_n = v(if_n)
set base_p = $&base_p
set base_n = $&base_n
alter isink_p dc = 10u
op
let drop_p = $base_p - v(if_p)
let drop_n = $base_n - v(if_n)
echo "fit: low_tp_p = $&drop_p"
echo "fit: low_tp_n = $&drop_n"
alter isink_p dc = 0
alter isink_n dc = 10u
op
let drop_p = $base_p - v(if_p)
let drop_n = $base_n - v(if_n)
echo "fit: low_tn_p = $&drop_p"
echo "fit: low_tn_n = $&drop_n"
alter isink_n dc = 0
.endc
