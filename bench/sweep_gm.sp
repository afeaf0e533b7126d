gunradar mixer transconductor g1 and g3 at its bias: main, aux at each code, and their sum
.include bench/mixer.inc

.include bench/lo_held.inc
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* copies of one main and one aux device, gates at the DUT's bias plus a swept offset,
* drains at the DUT's tp, so they see the bias the core sees
voffset offset 0 0
bgate_main gate_main 0 v = v(xdut.vbm) + v(offset)
bgate_aux gate_aux 0 v = v(xdut.vba) + v(offset)
bdrain drain 0 v = v(xdut.xcore.tp)
vsense_main drain drain_main 0
vsense_aux drain drain_aux 0
xmain drain_main gate_main 0 core_main
xaux drain_aux gate_aux 0 core_aux

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  dc voffset -0.06 0.06 0.001
  let main = i(vsense_main)
  let aux = i(vsense_aux)
  wrdata gm_{$code}.dat main aux
  destroy all
end
.endc
.end
