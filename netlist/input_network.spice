* gunradar mixer input network: termination, coupling and gate bias
.subckt input_network rf_p rf_n gp gn ap an vbm vba vss

xrta rf_p rf_n vss sky130_fd_pr__res_high_po w=5.73 l=2.305 $ two in parallel give the 100 ohm differential termination with the heads, at the widest characterised width
xrtb rf_p rf_n vss sky130_fd_pr__res_high_po w=5.73 l=2.305

* coupling, top plate on the gate side
xcgp gp rf_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 8 times the main gate
xcgn gn rf_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap ap rf_p sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pF, about 8 times the aux gate
xcan an rf_n sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* gate bias
xrgp vbm gp vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm, far above the source impedance at RF
xrgn vbm gn vss sky130_fd_pr__res_high_po w=0.35 l=19
xrap vba ap vss sky130_fd_pr__res_high_po w=0.35 l=19
xran vba an vss sky130_fd_pr__res_high_po w=0.35 l=19

.ends input_network
