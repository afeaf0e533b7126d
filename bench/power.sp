gunradar mixer total power with the LO running
.include bench/mixer.inc
.include bench/lo.inc

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.options reltol=1e-4 klu

.control
save i(vdd) v(vdd)
tran 5p 30.1n 0 5p
* 49 whole LO cycles after 10 ns, supply and reference both from vdd
meas tran supply_current avg i(vdd) from=10n to=30n
meas tran supply_voltage avg v(vdd) from=10n to=30n
let power_mw = -supply_current*supply_voltage*1e3
echo "power_mw = $&power_mw"
.endc
.end
