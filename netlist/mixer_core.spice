* gunradar mixer core: DS transconductor, bleeding sources, quad, loads, last LO inverters
.subckt mixer_core vdd vss gp gn ap an vbp vbpc lo_a lo_b if_p if_n

* main transconductor
xm1 tp gp vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.18 nf=25 ad=11.31 as=11.31 pd=85.54 ps=85.54 $ 2.2 mA near its most negative g3, gm 18.4 mS
xm2 tn gn vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.18 nf=25 ad=11.31 as=11.31 pd=85.54 ps=85.54

* DS aux devices
xa1 tp ap vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ weak inversion, about 80 uA at code 4 cancels the main g3
xa2 tn an vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28

* cascoded bleeding sources
xb1 bp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.35 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5 $ 1.58 mA at 0.35 V overdrive
xb2 bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.35 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
xc1 tp vbpc bp bp sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5 $ own well and wide, so its vgs leaves the bottom device at least 0.1 V over vdsat
xc2 tn vbpc bn bn sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5

* switching quad
xq1 if_p ga tp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 0.72 mA, wide for gm against the main device's output conductance when fast and hot
xq2 if_n gb tp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xq3 if_n ga tn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xq4 if_p gb tn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* loads
xrl1a vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=10.225 $ two in parallel give 640 ohm with the heads, load drop plus IF swing well below the switch threshold
xrl1b vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xrl2a vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xrl2b vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=10.225

* last LO inverters, ratioed so the phases cross high
xlap ga lo_a vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ strong pull-up, also supplies the quad channel charge
xlan ga lo_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ weak pull-down, late fall lifts the crossing
xlbp gb lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xlbn gb lo_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

.ends mixer_core
