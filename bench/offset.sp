gunradar mixer IF offset: differential DC with the LO running and no RF
.include bench/mixer.inc
.include bench/lo.inc

* RF source at rest, its 100 ohm still in place
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.options reltol=1e-4 klu

.control
save v(if_p) v(if_n)
tran 10p 40.1n 0 10p
* 49 whole LO cycles after 20 ns
meas tran level_p avg v(if_p) from=20n to=40n
meas tran level_n avg v(if_n) from=20n to=40n
let offset_mv = (level_p - level_n)*1e3
echo "if_offset_mv = $&offset_mv"
.endc
.end
