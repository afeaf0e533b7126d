gunradar mixer bias loops: response of vbm and vbp to a current into each loop's high-impedance node
.include bench/mixer.inc

.include bench/lo_held.inc
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* AC current into the main loop's node
iinj 0 xdut.xbias.d dc 0 ac 1

* AC current into the load-drop loop's node
iinj_drop 0 xdut.xbias.amp_out dc 0 ac 0

.control
save v(xdut.vbm) v(xdut.vbp)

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
