gunradar mixer trim bound, ideal transconductor: analysis bench, not a product netlist
* An analysis bench only. An ideal linear transconductor takes the place of each side's main and
* aux devices, which is allowed here for that reason alone, and the rest is the product's.

* gm of the ideal transconductor, as a fraction of the code-0 main gm
.param gm_scale = 1

* code-0 operating point, one side
* Taken from the op that the trim_bound bench prints at tt, schematic, trim_code=0 (main 25 and
* aux 30 fingers). Gate-bulk is counted with gate-source, since source and bulk are both vss.
* They belong to the bias of the run recorded in runs/trim_bound.txt and must be taken again
* from that op whenever the bias changes.
.param i_main = 2.2191m
.param gm_main = 18.813m
.param g_out = 0.81533m
.param c_gs_main = 90.011f
.param c_gd_main = 18.489f
.param c_db_main = 21.213f
.param c_gs_aux = 42.675f
.param c_gd_aux = 14.782f
.param c_db_aux = 17.061f

* linear transconductor
* Gate and drain are referred to their own DC through RC holds far slower than the run, so the
* DC current stays i_main wherever vbm and tp settle, and gm and g_out act on the signal alone.
.subckt linear_transconductor d g aux s
gmain d s g gate_hold {gm_scale*gm_main}
rgate_hold g gate_hold 1meg
cgate_hold gate_hold s 1u
imain d s {i_main}
rout d drain_hold {1/g_out}
cdrain_hold drain_hold s 1u
cgs g s {c_gs_main}
cgd g d {c_gd_main}
cdb d s {c_db_main + c_db_aux}
cgs_aux aux s {c_gs_aux}
cgd_aux aux d {c_gd_aux}
.ends linear_transconductor

* core with the linear transconductor, the rest as mixer_core
.subckt bound_core vdd vss gp gn ap an vbp vbpc lo_a lo_b if_p if_n

xt1 tp gp ap vss linear_transconductor
xt2 tn gn an vss linear_transconductor

xb1 bp vbp vdd core_bleed
xb2 bn vbp vdd core_bleed
xc1 tp vbpc bp core_cascode
xc2 tn vbpc bn core_cascode

xq1 if_p ga tp vss core_switch
xq2 if_n gb tp vss core_switch
xq3 if_n ga tn vss core_switch
xq4 if_p gb tn vss core_switch

xrl1a vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=10.225 $ the product's loads
xrl1b vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xrl2a vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xrl2b vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=10.225

xla ga lo_a vdd vss core_lo_inverter
xlb gb lo_b vdd vss core_lo_inverter

.ends bound_core

* top level
* A copy of gunradar_mixer with bound_core in place of mixer_core. It must follow every change
* of the product's top level, such as new bias ports.
.subckt bound_mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n iref trim0 trim1 trim2

xin rf_p rf_n gp gn ap an vbm vba vss input_network
xbias vdd vss iref trim0 trim1 trim2 vbm vba vbp vbpc if_p if_n bias
xlo vdd vss lo_p lo_n lo_a lo_b lo_buffer
xcore vdd vss gp gn ap an vbp vbpc lo_a lo_b if_p if_n bound_core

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

.ends bound_mixer

* device under test
.include netlist/input_network.spice
.include netlist/bias.spice
.include netlist/lo_buffer.spice
.include netlist/mixer_core.spice

vdd vdd 0 {vdd}
iref vdd iref 20u

* trim code 0, as the operating point was taken there
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref 0 0 0 bound_mixer

cload_p if_p 0 2p
cload_n if_n 0 2p

.include bench/trim_bound.inc
.end
