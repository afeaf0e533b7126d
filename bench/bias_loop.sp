gunradar mixer main-bias loop: response of vbm to a current step into the replica node
.include bench/mixer.inc

.include bench/lo_held.inc
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* 10 uA step into the loop's high-impedance node, about 2 % of the replica current
iinj 0 xdut.xbias.d pulse(0 10u 20n 20p 20p 1 2) ac 1

.control
save v(xdut.vbm) v(xdut.xbias.d)
tran 5p 60n 0 5p
let vbm = v(xdut.vbm)
meas tran before avg vbm from=15n to=20n
meas tran after avg vbm from=50n to=60n
let step_mv = (after - before)*1e3
echo "step_mv = $&step_mv"

* peaking of the loop's transimpedance into vbm, above its low-frequency value
ac dec 20 1e4 1e10
let z = mag(v(xdut.vbm))
meas ac z_low find z at=1e4
meas ac z_peak max z
let peaking_db = db(z_peak/z_low)
echo "peaking_db = $&peaking_db"
.endc
.end
