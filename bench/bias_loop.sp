gunradar mixer bias loops: response of vbm and vbp to current steps into each loop's high-impedance node
.include bench/mixer.inc

.include bench/lo_held.inc
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* 10 uA step into the main loop's node, about 2 % of the replica current
iinj 0 xdut.xbias.d pulse(0 10u 20n 20p 20p 1 2) ac 1

* 0.5 uA step into the load-drop loop's node, a twentieth of the amplifier's tail
iinj_drop 0 xdut.xbias.amp_out pulse(0 0.5u 100n 20p 20p 1 2) ac 0

.control
save v(xdut.vbm) v(xdut.vbp) v(xdut.xbias.d) v(xdut.xbias.amp_out)
tran 5p 400n 0 50p
let vbm = v(xdut.vbm)
meas tran before avg vbm from=15n to=20n
meas tran after avg vbm from=50n to=60n
let step_mv = (after - before)*1e3
echo "step_mv = $&step_mv"

let vbp = v(xdut.vbp)
meas tran vbp_before avg vbp from=90n to=100n
meas tran vbp_after avg vbp from=380n to=400n
meas tran vbp_low min vbp from=100n to=400n
let drop_step_mv = (vbp_after - vbp_before)*1e3
let drop_overshoot_pct = 100*(vbp_after - vbp_low)/abs(vbp_after - vbp_before)
echo "drop_step_mv = $&drop_step_mv"
echo "drop_overshoot_pct = $&drop_overshoot_pct"

* peaking of each loop's transimpedance into its bias, above its low-frequency value
ac dec 20 1e4 1e10
let z = mag(v(xdut.vbm))
meas ac z_low find z at=1e4
meas ac z_peak max z
let peaking_db = db(z_peak/z_low)
echo "peaking_db = $&peaking_db"

alter @iinj[acmag] = 0
alter @iinj_drop[acmag] = 1
ac dec 20 1e4 1e10
let z = mag(v(xdut.vbp))
meas ac z_drop_low find z at=1e4
meas ac z_drop_peak max z
meas ac unity_hz when z=z_drop_low*0.7071
let drop_peaking_db = db(z_drop_peak/z_drop_low)
let drop_bandwidth_mhz = unity_hz/1e6
echo "drop_peaking_db = $&drop_peaking_db"
echo "drop_bandwidth_mhz = $&drop_bandwidth_mhz"
.endc
.end
