gunradar mixer supply step: vdd from 1.62 to 1.98 V and back in 10 ns, LO running
.include bench/dut.inc

* The supply steps at 50 ns and back at 2.05 us. Each step leaves 2 us for both bias loops to settle.
.param v_low = 1.62
.param v_high = 1.98
.param t_up = 50n
.param t_down = 2.05u
.param t_ramp = 10n
vdd vdd 0 pwl(0 {v_low} {t_up} {v_low} {t_up + t_ramp} {v_high} {t_down} {v_high} {t_down + t_ramp} {v_low})
iref vdd iref 20u
vtrim0 trim0 0 {trim0_level}
vtrim1 trim1 0 {trim1_level}
vtrim2 trim2 0 {trim2_level}

* LO square wave scaled by the supply
.param f_lo = 2.45e9
.param t_lo = {1/f_lo}
.param t_edge = 50p
vunit_p unit_p 0 pulse(0 1 0 {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
vunit_n unit_n 0 pulse(1 0 0 {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
blo_p lo_p_src 0 v = v(vdd)*v(unit_p)
blo_n lo_n_src 0 v = v(vdd)*v(unit_n)
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

rsrc_p rf_p 0 50
rsrc_n rf_n 0 50
cload_p if_p 0 2p
cload_n if_n 0 2p

.options klu

.control
set num_threads=1
save v(vdd) v(if_p) v(if_n) v(xdut.xcore.ga) v(xdut.xcore.gb)
let samples_per_cycle = 8
let t_lo = 1/2.45e9
let t_step = t_lo/samples_per_cycle
let cycles = 9922
let t_stop = cycles*t_lo
tran $&t_step $&t_stop
linearize

* cycle means of the load drop
let drop = (2*v(vdd) - v(if_p) - v(if_n))/2
let drop_mean = vector(cycles)
let k = 0
while k < cycles
  let first = k*samples_per_cycle
  let last = first + samples_per_cycle - 1
  let drop_mean[k] = mean(drop[first,last])
  let k = k + 1
end

* peak drop, and settling within 2 % of the level before each following step
let up_cycle = floor(50e-9/t_lo)
let down_cycle = floor(2.05e-6/t_lo)
let drop_before = mean(drop_mean[up_cycle - 40, up_cycle - 1])
let drop_high = mean(drop_mean[down_cycle - 40, down_cycle - 1])
let drop_after = mean(drop_mean[cycles - 40, cycles - 1])
let peak_drop_v = vecmax(drop_mean)
let up_cycles = 0
let down_cycles = 0
let k = up_cycle
while k < down_cycle
  if abs(drop_mean[k] - drop_high) > 0.02*drop_high
    let up_cycles = k - up_cycle + 1
  end
  let k = k + 1
end
let k = down_cycle
while k < cycles
  if abs(drop_mean[k] - drop_after) > 0.02*drop_after
    let down_cycles = k - down_cycle + 1
  end
  let k = k + 1
end
let up_settle_ns = up_cycles*t_lo*1e9
let down_settle_ns = down_cycles*t_lo*1e9

* quad gates against the rails
let gate_floor = min(vecmin(v(xdut.xcore.ga)), vecmin(v(xdut.xcore.gb)))
let gate_over = max(vecmax(v(xdut.xcore.ga) - v(vdd)), vecmax(v(xdut.xcore.gb) - v(vdd)))
let gate_excursion_v = max(-gate_floor, gate_over)

echo "peak_drop_v = $&peak_drop_v"
echo "drop_before_v = $&drop_before"
echo "drop_high_v = $&drop_high"
echo "drop_after_v = $&drop_after"
echo "up_settle_ns = $&up_settle_ns"
echo "down_settle_ns = $&down_settle_ns"
echo "gate_excursion_v = $&gate_excursion_v"
.endc
.end
