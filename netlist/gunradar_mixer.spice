* gunradar mixer top level
.subckt gunradar_mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n iref trim0 trim1 trim2

xin rf_p rf_n gp gn ap an vbm vba vss input_network
xbias vdd vss iref trim0 trim1 trim2 vbm vba vbp vbpc if_p if_n bias
xlo vdd vss lo_p lo_n lo_a lo_b lo_buffer
xcore vdd vss gp gn ap an vbp vbpc lo_a lo_b if_p if_n mixer_core

* estimated wire loads between blocks
cwgp gp vss 10f
cwgn gn vss 10f
cwap ap vss 10f
cwan an vss 10f
cwla lo_a vss 10f
cwlb lo_b vss 10f
cwbp vbp vss 20f
cwbc vbpc vss 20f
cwsp if_p vss 10f
cwsn if_n vss 10f

.ends gunradar_mixer
