* block runs about the operating point: LO edges, transconductor curve, loads, quad pairs
* Every hold and force below starts open (1 Tohm) and is closed by alter after the first
* operating point, so each is set to the node's own voltage in this sample.

* RF source at rest, its 100 ohm still in place
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* tp and tn holds
rhold_p xdut.xcore.tp hold_p 1e12
vhold_p hold_p 0 0
rhold_n xdut.xcore.tn hold_n 1e12
vhold_n hold_n 0 0

* gate drives, main and aux together in the ratio they see at 2.45 GHz
rdrive_gp xdut.gp drive_gp 1e12
vsweep drive_gp base_gp 0
vbase_gp base_gp 0 0
rdrive_gn xdut.gn drive_gn 1e12
esweep_n drive_gn base_gn drive_gp base_gp -1
vbase_gn base_gn 0 0
rdrive_ap xdut.ap drive_ap 1e12
eaux_p drive_ap base_ap drive_gp base_gp {aux_ratio_p}
vbase_ap base_ap 0 0
rdrive_an xdut.an drive_an 1e12
eaux_n drive_an base_an drive_gn base_gn {aux_ratio_n}
vbase_an base_an 0 0

* quad gates and the bleed bias, forced for the pair balance
rforce_ga xdut.xcore.ga force_ga 1e12
vforce_ga force_ga 0 0
rforce_gb xdut.xcore.gb force_gb 1e12
vforce_gb force_gb 0 0
rforce_bp xdut.vbp force_bp 1e12
vforce_bp force_bp 0 0

* test currents: into the IF outputs, and sunk from tp and tn
iprobe_p 0 if_p 0
iprobe_n 0 if_n 0
isink_p xdut.xcore.tp 0 0
isink_n xdut.xcore.tn 0 0

.control
set num_threads=1

* LO edges at the quad gates over the fifth cycle, the transient ending just after it
tran 2p 1.85n 0 2p
meas tran rise_one when v(xdut.xcore.ga)=v(xdut.xcore.gb) rise=4
meas tran fall_one when v(xdut.xcore.ga)=v(xdut.xcore.gb) fall=4
meas tran rise_two when v(xdut.xcore.ga)=v(xdut.xcore.gb) rise=5
let lo_period = rise_two - rise_one
let lo_duty = (fall_one - rise_one)/lo_period
let gate_diff = v(xdut.xcore.ga) - v(xdut.xcore.gb)
let gate_slope_all = deriv(gate_diff)
meas tran gate_slope find gate_slope_all at=rise_one
meas tran cross_v find v(xdut.xcore.ga) at=rise_one

* operating point, from the transient's first point
* The transient starts from the same solve that an op would make, so its first point gives the
* same values for one solve less. They are kept in variables, because vectors go with their plot.
let value = v(xdut.xcore.tp)[0]
set tp0 = $&value
let value = v(xdut.xcore.tn)[0]
set tn0 = $&value
let value = v(xdut.gp)[0]
set gp0 = $&value
let value = v(xdut.gn)[0]
set gn0 = $&value
let value = v(xdut.ap)[0]
set ap0 = $&value
let value = v(xdut.an)[0]
set an0 = $&value
let value = v(xdut.vbp)[0]
set bp0 = $&value
echo "fit: tp_v = $tp0"
echo "fit: lo_period = $&lo_period"
echo "fit: lo_duty = $&lo_duty"
echo "fit: gate_slope = $&gate_slope"
echo "fit: cross_v = $&cross_v"
set cross0 = $&cross_v

* tp and tn held, gates driven
alter vhold_p dc = $tp0
alter vhold_n dc = $tn0
alter vbase_gp dc = $gp0
alter vbase_gn dc = $gn0
alter vbase_ap dc = $ap0
alter vbase_an dc = $an0
alter rhold_p = 1e-3
alter rhold_n = 1e-3
alter rdrive_gp = 1e-3
alter rdrive_gn = 1e-3
alter rdrive_ap = 1e-3
alter rdrive_an = 1e-3
dc vsweep -0.06 0.0601 0.005
let sink_p = -i(vhold_p)
let sink_n = -i(vhold_n)
set wr_singlescale
set wr_vecnames
wrdata transconductor.dat sink_p sink_n

* loads and quad pairs with both gates at the crossing level, tp and tn free and the
* bleed bias held, so the load-drop loop stays still under the test currents
alter rhold_p = 1e12
alter rhold_n = 1e12
alter rdrive_gp = 1e12
alter rdrive_gn = 1e12
alter rdrive_ap = 1e12
alter rdrive_an = 1e12
alter vforce_bp dc = $bp0
alter vforce_ga dc = $cross0
alter vforce_gb dc = $cross0
alter rforce_bp = 1e-3
alter rforce_ga = 1e-3
alter rforce_gb = 1e-3
op
let value = v(if_p)
set ifp0 = $&value
let value = v(if_n)
set ifn0 = $&value
let value = v(if_p) - v(if_n)
set base = $&value

* loads, 10 uA into each output
alter iprobe_p dc = 10u
op
let r_p = (v(if_p) - $ifp0)/10e-6
echo "fit: r_p = $&r_p"
alter iprobe_p dc = 0
alter iprobe_n dc = 10u
op
let r_n = (v(if_n) - $ifn0)/10e-6
echo "fit: r_n = $&r_n"
alter iprobe_n dc = 0

* pair shares, 10 uA sunk from tp, then from tn
alter isink_p dc = 10u
op
let step = (v(if_p) - v(if_n) - $base)/10e-6
echo "fit: pair_p = $&step"
alter isink_p dc = 0
alter isink_n dc = 10u
op
let step = (v(if_p) - v(if_n) - $base)/10e-6
echo "fit: pair_n = $&step"
alter isink_n dc = 0

* the same with the gates 2 mV apart, for the pairs' slope
let high = $cross0 + 1e-3
let low = $cross0 - 1e-3
alter vforce_ga dc = $&high
alter vforce_gb dc = $&low
op
let value = v(if_p) - v(if_n)
set base = $&value
alter isink_p dc = 10u
op
let step = (v(if_p) - v(if_n) - $base)/10e-6
echo "fit: pair_p_split = $&step"
alter isink_p dc = 0
alter isink_n dc = 10u
op
let step = (v(if_p) - v(if_n) - $base)/10e-6
echo "fit: pair_n_split = $&step"
.endc
