gunradar mixer quad gate swing: excursions of the last LO inverters' outputs past the rails
.include bench/mixer.inc
.include bench/lo.inc

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.options reltol=1e-4 klu

.control
save v(vdd) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.xcore.tp) v(xdut.xcore.tn) v(if_p) v(if_n)
tran 1p 8.2n 0 1p
let supply = v(vdd)[0]
let ga = v(xdut.xcore.ga)
let gb = v(xdut.xcore.gb)

* four LO periods, after the buffers have settled
let start = 6.5e-9
let stop = start + 4/2.45e9
meas tran peak_a max ga from=$&start to=$&stop
meas tran peak_b max gb from=$&start to=$&stop
meas tran floor_a min ga from=$&start to=$&stop
meas tran floor_b min gb from=$&start to=$&stop
let gate_peak = max(peak_a, peak_b)
let gate_floor = min(floor_a, floor_b)
let gate_excursion = max(gate_peak - supply, -gate_floor)

* time more than 50 mV above the supply in each LO period
let above = ga gt (supply + 0.05)
meas tran above_integral integ above from=$&start to=$&stop
let above_ps = above_integral/4*1e12

* largest voltage across a quad switch's gate oxide
let oxide = max(abs(ga - v(xdut.xcore.tp)), abs(ga - v(if_p)))
let oxide = max(oxide, abs(ga - v(xdut.xcore.tn)))
let oxide = max(oxide, abs(ga - v(if_n)))
let oxide = max(oxide, abs(gb - v(xdut.xcore.tp)))
let oxide = max(oxide, abs(gb - v(xdut.xcore.tn)))
let oxide = max(oxide, abs(gb - v(if_p)))
let oxide = max(oxide, abs(gb - v(if_n)))
meas tran quad_oxide max oxide from=$&start to=$&stop
echo "gate_peak_v = $&gate_peak"
echo "gate_floor_v = $&gate_floor"
echo "gate_excursion_v = $&gate_excursion"
echo "above_supply_ps = $&above_ps"
echo "quad_oxide_v = $&quad_oxide"
.endc
.end
