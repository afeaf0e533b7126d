gunradar mixer operating point: tp, quad current, IF common mode, main headroom, load-drop loop
.include bench/mixer.inc

.include bench/lo_held.inc

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

.control
op

* The core's devices are finger subcircuits, so each current is summed over its fingers.
let quad = 0
let quad_n = 0
let main = 0
let bleed = 0
let k = 1
while k <= 48
  set finger = "$&k"
  if k <= 6
    let quad = quad + @m.xdut.xcore.xq1.x{$finger}.msky130_fd_pr__nfet_01v8[id]
    let quad_n = quad_n + @m.xdut.xcore.xq3.x{$finger}.msky130_fd_pr__nfet_01v8[id]
  end
  if k <= 25
    let main = main + @m.xdut.xcore.xm1.x{$finger}.msky130_fd_pr__nfet_01v8[id]
  end
  let bleed = bleed + @m.xdut.xcore.xc1.x{$finger}.msky130_fd_pr__pfet_01v8[id]
  let k = k + 1
end
let quad_ma = quad*1e3
let quad_n_ma = quad_n*1e3
let main_ma = main*1e3
let bleed_ma = abs(bleed)*1e3

* core headroom
let tp = v(xdut.xcore.tp)
let if_cm = (v(if_p) + v(if_n))/2
let load_drop = {vdd} - if_cm
let main_headroom = tp - @m.xdut.xcore.xm1.x1.msky130_fd_pr__nfet_01v8[vdsat]
let switch_vth = @m.xdut.xcore.xq1.x1.msky130_fd_pr__nfet_01v8[vth]
let switch_margin = switch_vth - load_drop
let bp = v(xdut.xcore.bp)
let bleed_bottom_margin = {vdd} - bp - abs(@m.xdut.xcore.xb1.x1.msky130_fd_pr__pfet_01v8[vdsat])
let bleed_cascode_margin = bp - tp - abs(@m.xdut.xcore.xc1.x1.msky130_fd_pr__pfet_01v8[vdsat])
let vbpc = v(xdut.vbpc)

* main loop
let rs = v(xdut.xbias.rs)
let replica_drain_error = rs - tp

* load-drop loop
let replica_tp = v(xdut.xbias.replica_tp)
let replica_tp_error = replica_tp - tp
let drop_ref = v(xdut.xbias.drop_ref)
let sense = v(xdut.xbias.sense)
let drop_loop_error = (drop_ref - sense)*4e3
let vbp = v(xdut.vbp)
let amp_out = v(xdut.xbias.amp_out)
let clamp_ua = @m.xdut.xbias.xkf.msky130_fd_pr__nfet_01v8[id]*1e6
let floor_ua = @m.xdut.xbias.xnt.msky130_fd_pr__nfet_01v8[id]*1e6
let switch_sink_ua = 0
let k = 1
while k <= 6
  set finger = "$&k"
  let switch_sink_ua = switch_sink_ua + @m.xdut.xbias.xqk{$finger}.msky130_fd_pr__nfet_01v8[id]*1e6
  let k = k + 1
end

echo "tp_v = $&tp"
echo "if_cm_v = $&if_cm"
echo "quad_ma = $&quad_ma"
echo "quad_n_ma = $&quad_n_ma"
echo "main_ma = $&main_ma"
echo "bleed_ma = $&bleed_ma"
echo "main_headroom_v = $&main_headroom"
echo "load_drop_v = $&load_drop"
echo "switch_vth_v = $&switch_vth"
echo "switch_margin_v = $&switch_margin"
echo "vbpc_v = $&vbpc"
echo "bleed_bottom_margin_v = $&bleed_bottom_margin"
echo "bleed_cascode_margin_v = $&bleed_cascode_margin"
echo "replica_rs_v = $&rs"
echo "replica_drain_error_v = $&replica_drain_error"
echo "replica_tp_v = $&replica_tp"
echo "replica_tp_error_v = $&replica_tp_error"
echo "drop_ref_v = $&drop_ref"
echo "sense_v = $&sense"
echo "drop_loop_error_mv = $&drop_loop_error"
echo "vbp_v = $&vbp"
echo "amp_out_v = $&amp_out"
echo "clamp_ua = $&clamp_ua"
echo "floor_sink_ua = $&floor_ua"
echo "switch_sink_ua = $&switch_sink_ua"
.endc
.end
