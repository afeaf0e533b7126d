gunradar mixer IF flatness: 30 MHz against 1 MHz, quad held in one state
.include bench/mixer.inc

.include bench/lo_held.inc

vrf_p src_p 0 dc 0 ac 0.5
vrf_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

.control
ac lin 30 1e6 30e6
* referred to the gates, so the coupling high-pass drops out
let response = db(v(if_p) - v(if_n)) - db(v(xdut.gp) - v(xdut.gn))
meas ac gain_1mhz_db find response at=1e6
meas ac gain_30mhz_db find response at=30e6
let flatness = gain_30mhz_db - gain_1mhz_db
echo "if_flatness_db = $&flatness"
.endc
.end
