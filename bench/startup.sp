gunradar mixer power-up: supply, reference and LO ramped together from zero
.include bench/dut.inc

* Every source starts at zero, so the operating point at t = 0 is the unpowered
* circuit and the bias has to find its own way up.
.param t_ramp = 20n
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
iref vdd iref pwl(0 0 {t_ramp} 20u)
vtrim0 trim0 0 pwl(0 0 {t_ramp} {trim0_level})
vtrim1 trim1 0 pwl(0 0 {t_ramp} {trim1_level})
vtrim2 trim2 0 pwl(0 0 {t_ramp} {trim2_level})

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
save v(vdd) v(if_p) v(if_n)
let samples_per_cycle = 8
let t_lo = 1/2.45e9
let t_step = t_lo/samples_per_cycle
let cycles = 1225
let t_stop = cycles*t_lo
tran $&t_step $&t_stop
linearize

* The loads are the only DC path into the IF nodes, so once the IF capacitance has
* charged, the cycle-mean load drop is the quad current times the load resistance.
* The criterion is relative, so the resistance drops out and the quad current
* settles with the load drop.
let drop = 2*v(vdd) - v(if_p) - v(if_n)
let common = (v(if_p) + v(if_n))/2

* means over whole LO cycles
let drop_mean = vector(cycles)
let common_mean = vector(cycles)
let k = 0
while k < cycles
  let first = k*samples_per_cycle
  let last = first + samples_per_cycle - 1
  let drop_mean[k] = mean(drop[first,last])
  let common_mean[k] = mean(common[first,last])
  let k = k + 1
end

* final values from the last 40 cycles
let drop_final = mean(drop_mean[cycles - 40, cycles - 1])
let common_final = mean(common_mean[cycles - 40, cycles - 1])

* settled after the last cycle more than 2 % from the final value
let quad_cycles = 0
let common_cycles = 0
let k = 0
while k < cycles
  if abs(drop_mean[k] - drop_final) > 0.02*abs(drop_final)
    let quad_cycles = k + 1
  end
  if abs(common_mean[k] - common_final) > 0.02*abs(common_final)
    let common_cycles = k + 1
  end
  let k = k + 1
end
let quad_settle_ns = quad_cycles*t_lo*1e9
let common_settle_ns = common_cycles*t_lo*1e9

* A run still moving over its last 80 cycles has not shown where it settles, so it
* reports 10 us, which fails the row.
let drift = 0
let k = cycles - 80
while k < cycles
  if abs(drop_mean[k] - drop_final) > 0.01*abs(drop_final)
    let drift = 1
  end
  let k = k + 1
end
if drift > 0
  let quad_settle_ns = 1e4
  let common_settle_ns = 1e4
end

let load_drop_final_v = drop_final/2
let settle_ns = max(quad_settle_ns, common_settle_ns)
echo "settle_ns = $&settle_ns"
echo "quad_settle_ns = $&quad_settle_ns"
echo "if_cm_settle_ns = $&common_settle_ns"
echo "load_drop_final_v = $&load_drop_final_v"
echo "if_cm_final_v = $&common_final"
.endc
.end
