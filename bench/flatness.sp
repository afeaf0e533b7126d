gunradar mixer IF flatness: IF output network from the transconductor drains, quad held in one state
.include bench/mixer.inc

.include bench/lo_held.inc

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* Differential AC current into tp and tn, so neither input coupling path (main
* or aux) enters the figure, only what the quad, loads and IF load make of it.
iif_p 0 xdut.xcore.tp dc 0 ac 0.5
iif_n 0 xdut.xcore.tn dc 0 ac 0.5 180

.control
ac lin 30 1e6 30e6
let response = db(v(if_p) - v(if_n))
meas ac response_1mhz find response at=1e6
meas ac response_30mhz find response at=30e6
let flatness = response_30mhz - response_1mhz
echo "if_flatness_db = $&flatness"
.endc
.end
