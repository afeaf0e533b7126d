gunradar mixer DSB noise figure at 1 MHz IF, an estimate from .noise at a static LO state
.include bench/mixer.inc

.include bench/lo_held.inc

* 100 ohm differential source, driven from one side
vin src_p 0 dc 0 ac 1
rsrc_p src_p rf_p 50
rsrc_n rf_n 0 50

* circuit temperature, at which ngspice gives the source resistors their noise
btemp temp_c 0 v = temper

.control
op
let kelvin = temp_c + 273.15
let four_kt = 4*1.380649e-23*kelvin

* RF noise that lands 1 MHz from the LO
noise v(if_p, if_n) vin lin 3 2.449e9 2.451e9
setplot noise1

* The noise factor refers the source to 290 K, so the added noise is rescaled
* from the source noise at the circuit temperature.
let f_bench = inoise_spectrum[0]^2/(op1.four_kt*100)
let f_static = 1 + (f_bench - 1)*op1.kelvin/290
let nf_static_db = 10*log10(f_static)

* White noise folded from every LO harmonic against the signal in the two
* fundamental sidebands: F_DSB = F_static/(8/pi^2). It ignores flicker noise
* and the input network's roll-off at the harmonics, so it is an estimate.
let nf_dsb_db = nf_static_db + 10*log10(pi^2/8)
echo "nf_static_db = $&nf_static_db"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
