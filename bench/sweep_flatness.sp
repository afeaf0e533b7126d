gunradar mixer IF flatness referred to the RF pins, the gates and the transconductor drains
.include bench/mixer.inc

.include bench/lo_held.inc

vrf_p src_p 0 dc 0 ac 0.5
vrf_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

* a second run drives the drains alone
iif_p 0 xdut.xcore.tp dc 0 ac 0
iif_n 0 xdut.xcore.tn dc 0 ac 0 180

.control
ac lin 30 1e6 30e6
let from_gates = db(v(if_p) - v(if_n)) - db(v(xdut.gp) - v(xdut.gn))
let from_pins = db(v(if_p) - v(if_n)) - db(v(rf_p) - v(rf_n))
meas ac gates_1mhz find from_gates at=1e6
meas ac gates_30mhz find from_gates at=30e6
meas ac pins_1mhz find from_pins at=1e6
meas ac pins_30mhz find from_pins at=30e6
let flatness_gates_db = gates_30mhz - gates_1mhz
let flatness_pins_db = pins_30mhz - pins_1mhz
echo "flatness_gates_db = $&flatness_gates_db"
echo "flatness_pins_db = $&flatness_pins_db"

alter vrf_p acmag = 0
alter vrf_n acmag = 0
alter iif_p acmag = 0.5
alter iif_n acmag = 0.5
ac lin 30 1e6 30e6
let from_drains = db(v(if_p) - v(if_n))
meas ac drains_1mhz find from_drains at=1e6
meas ac drains_30mhz find from_drains at=30e6
let flatness_drains_db = drains_30mhz - drains_1mhz
echo "flatness_drains_db = $&flatness_drains_db"
.endc
.end
