* gunradar mixer LO buffer: first stage of each phase, the last stage sits in the core
.subckt lo_buffer vdd vss lo_p lo_n lo_a lo_b

* phase a
xp1a lo_a lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ fan-out of about 2.6 into the last stage
xn1a lo_a lo_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 23 um of gate keeps the 50 ohm source under 30 fF

* phase b
xp1b lo_b lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xn1b lo_b lo_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

.ends lo_buffer
