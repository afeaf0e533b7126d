* LO drive: 2.45 GHz rail-to-rail square wave, 50 ohm source, 50 ps edges
.param f_lo = 2.45e9
.param t_lo = {1/f_lo}
.param t_edge = 50p

vlo_p lo_p_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
vlo_n lo_n_src 0 pulse({vdd} 0 0 {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50
