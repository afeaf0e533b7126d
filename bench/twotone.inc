* two -25 dBm tones at LO+20 and LO+30 MHz, available power from the 100 ohm differential source
.param p_tone_dbm = -25
* the level goes through tone_dbm, because a sweep's --at must find {p_tone_dbm} in the deck
* and ngspice refuses braces nested inside an expression
.param tone_dbm = {p_tone_dbm}
.param a_tone = {sqrt(8*100*1e-3*pwr(10, tone_dbm/10))}
.param f_one = {f_lo + 20e6}
.param f_two = {f_lo + 30e6}

vone_p src_p mid_p sin(0 {a_tone/2} {f_one})
vtwo_p mid_p 0 sin(0 {a_tone/2} {f_two})
vone_n src_n mid_n sin(0 {-a_tone/2} {f_one})
vtwo_n mid_n 0 sin(0 {-a_tone/2} {f_two})
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50
