gunradar mixer load-drop loop gain: loop broken at the bias block's IF sense inputs, main-bias loop closed, LO held

* The top level is rebuilt here so that the break can sit between the core's outputs and the
* bias block's sense inputs. Trim code and wire loads must follow the product's.
.param trim_code = 4
.param trim0_level = {vdd*(trim_code - 2*floor(trim_code/2))}
.param trim1_level = {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
.param trim2_level = {vdd*floor(trim_code/4)}

.include netlist/input_network.spice
.include netlist/bias.spice
.include netlist/lo_buffer.spice
.include netlist/mixer_core.spice

* blocks wired as the top level
xin rf_p rf_n gp gn ap an vbm vba 0 input_network
xbias vdd 0 iref trim0 trim1 trim2 vbm vba vbp vbpc sense_p sense_n bias
xlo vdd 0 lo_p lo_n lo_a lo_b lo_buffer
xcore vdd 0 gp gn ap an vbp vbpc lo_a lo_b if_p if_n mixer_core

* top-level wire loads
cwgp gp 0 10f
cwgn gn 0 10f
cwap ap 0 10f
cwan an 0 10f
cwla lo_a 0 10f
cwlb lo_b 0 10f
cwbp vbp 0 20f
cwbc vbpc 0 20f
cwsp if_p 0 10f
cwsn if_n 0 10f

* supply, reference, trim and IF loads as in every bench
vdd vdd 0 {vdd}
iref vdd iref 20u
vtrim0 trim0 0 {trim0_level}
vtrim1 trim1 0 {trim1_level}
vtrim2 trim2 0 {trim2_level}
cload_p if_p 0 2p
cload_n if_n 0 2p
.include bench/lo_held.inc
rsrc_p rf_p 0 50
rsrc_n rf_n 0 50

* loop break
* The inductors close the loop at DC only and the capacitors carry the test signal alone. The
* sense inputs are 0.4 Mohm strings on 640 ohm outputs, so the break loads neither side.
lbreak_p if_p sense_p 1G
lbreak_n if_n sense_n 1G
cinject_p inject sense_p 1
cinject_n inject sense_n 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 100 1e10

* returned common mode against the injected one
let loop = -(v(if_p) + v(if_n))/(2*v(sense_p))
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
let points = length(loop_db)

* crossover and phase there
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase
let crossover_mhz = crossover_hz/1e6
let dc_gain_db = loop_db[0]

* gain where the phase first reaches -180 degrees, or at the top of the sweep if it never does,
* which is then a bound
let gain_margin_db = -loop_db[points - 1]
let k = 1
let found = 0
while k < points
  if found = 0
    if loop_phase[k] <= -180
      let gain_margin_db = -loop_db[k]
      let found = 1
    end
  end
  let k = k + 1
end

echo "dc_loop_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
