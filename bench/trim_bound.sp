gunradar mixer trim bound, product core: analysis bench, not a product netlist
* An analysis bench only. It forces the aux current from the bench, which the product never does.

.include bench/mixer.inc

* forced aux current
* aux_target_ua sets the aux current a side, and a negative value leaves the trim alone. The
* current goes into the aux replica diode (1/6 of the aux device) through the hierarchical node
* xdut.vba. Run it at a code other than 0, since code 0 clamps vba to vss, and the code's own
* units are taken off the injection.
.param aux_target_ua = -1
.param unit_current = {20u/6}
iforce 0 xdut.vba {aux_target_ua < 0 ? 0 : aux_target_ua*1u/6 - trim_code*unit_current}

* operating point of main and aux, a side
.control
op
let main_ma = 25e3*@m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[id]
let main_gm_ms = 25e3*@m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[gm]
let gds_ms = 25e3*@m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[gds] + 30e3*@m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[gds]
let main_cgs_ff = 25e15*(@m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[cgg] - @m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[cgd] + @m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[cgso])
let main_cgd_ff = 25e15*(@m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[cgd] + @m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[cgdo])
let main_cdb_ff = 25e15*@m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[capbd]
let aux_ua = 30e6*@m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[id]
let aux_cgs_ff = 30e15*(@m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[cgg] - @m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[cgd] + @m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[cgso])
let aux_cgd_ff = 30e15*(@m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[cgd] + @m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[cgdo])
let aux_cdb_ff = 30e15*@m.xdut.xcore.xa1.x1.msky130_fd_pr__nfet_01v8[capbd]
echo "main_ma = $&main_ma"
echo "main_gm_ms = $&main_gm_ms"
echo "gds_ms = $&gds_ms"
echo "main_cgs_ff = $&main_cgs_ff"
echo "main_cgd_ff = $&main_cgd_ff"
echo "main_cdb_ff = $&main_cdb_ff"
echo "aux_ua = $&aux_ua"
echo "aux_cgs_ff = $&aux_cgs_ff"
echo "aux_cgd_ff = $&aux_cgd_ff"
echo "aux_cdb_ff = $&aux_cdb_ff"
.endc

.include bench/trim_bound.inc
.end
