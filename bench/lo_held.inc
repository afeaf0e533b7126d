* LO pins held through their 50 ohm, so the quad stays in one state (phase a on)
vlo_p lo_p_src 0 {vdd}
vlo_n lo_n_src 0 0
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50
