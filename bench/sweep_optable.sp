gunradar mixer operating point: tp, quad current, IF common mode, main headroom, load-drop replica
.include bench/mixer.inc

.include bench/lo_held.inc

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.control
op
let tp = v(xdut.xcore.tp)
let rs = v(xdut.xbias.rs)
let if_cm = (v(if_p) + v(if_n))/2
let iq_ma = @m.xdut.xcore.xq1.msky130_fd_pr__nfet_01v8[id]*1e3
let main_ma = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
let bleed_ma = @m.xdut.xcore.xc1.msky130_fd_pr__pfet_01v8[id]*1e3
let main_headroom = tp - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let load_drop = {vdd} - if_cm
let switch_vth = @m.xdut.xcore.xq1.msky130_fd_pr__nfet_01v8[vth]
let switch_margin = switch_vth - load_drop
let vbpc = v(xdut.vbpc)
let bleed_bottom_margin = {vdd} - v(xdut.xcore.bp) - abs(@m.xdut.xcore.xb1.msky130_fd_pr__pfet_01v8[vdsat])
let bleed_cascode_margin = v(xdut.xcore.bp) - tp - abs(@m.xdut.xcore.xc1.msky130_fd_pr__pfet_01v8[vdsat])
let replica_drain_error = rs - tp

* load-drop loop: its replica side against the core
let replica_tp = v(xdut.xbias.replica_tp)
let replica_drop = {vdd} - v(xdut.xbias.replica_if)
let replica_tp_error = replica_tp - tp
let replica_drop_error = replica_drop - load_drop
let replica_quad = @m.xdut.xbias.xqs.msky130_fd_pr__nfet_01v8[id]*1e3
let drop_loop_error = (v(xdut.xbias.drop_ref) - v(xdut.xbias.sense))*4e3
let vbp = v(xdut.vbp)
let amp_out = v(xdut.xbias.amp_out)
echo "tp_v = $&tp"
echo "replica_rs_v = $&rs"
echo "if_cm_v = $&if_cm"
echo "quad_ma = $&iq_ma"
echo "main_ma = $&main_ma"
echo "bleed_ma = $&bleed_ma"
echo "main_headroom_v = $&main_headroom"
echo "load_drop_v = $&load_drop"
echo "switch_vth_v = $&switch_vth"
echo "switch_margin_v = $&switch_margin"
echo "vbpc_v = $&vbpc"
echo "bleed_bottom_margin_v = $&bleed_bottom_margin"
echo "bleed_cascode_margin_v = $&bleed_cascode_margin"
echo "replica_drain_error_v = $&replica_drain_error"
echo "replica_tp_v = $&replica_tp"
echo "replica_drop_v = $&replica_drop"
echo "replica_tp_error_v = $&replica_tp_error"
echo "replica_drop_error_v = $&replica_drop_error"
echo "replica_quad_ma = $&replica_quad"
echo "drop_loop_error_mv = $&drop_loop_error"
echo "vbp_v = $&vbp"
echo "amp_out_v = $&amp_out"
.endc
.end
