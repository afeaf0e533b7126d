* gunradar mixer bias: main, aux and bleed biases from the 20 uA reference
* The replicas and the mirrors that set their currents are written as the single fingers that
* the layout draws, because the kit's models give a multi-finger instance another current.

* six 2 um units of the pfet reference mirror
.subckt bias_mirror_six d g s
x1 d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x2 d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x3 d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x4 d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x5 d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x6 d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
.ends bias_mirror_six

.subckt bias vdd vss iref trim0 trim1 trim2 vbm vba vbp vbpc sense_p sense_n

* reference and mirrors
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28 $ reference diode, long for mirror accuracy
xn1 p0 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28 $ 20 uA into the pfet reference
xp0 p0 p0 vdd bias_mirror_six $ six 2 um units, so one unit is 3.3 uA

* main replica under the replica switch
* The replica switch's source (rs) must sit at tp, which is above vbm when fast and cold, so the
* loop node d is shifted 0.3 V above vbm by a resistor with a bypass cap that keeps the loop one-pole.
xp1_1 d p0 vdd bias_mirror_six $ 23 times six units, 460 uA
xp1_2 d p0 vdd bias_mirror_six
xp1_3 d p0 vdd bias_mirror_six
xp1_4 d p0 vdd bias_mirror_six
xp1_5 d p0 vdd bias_mirror_six
xp1_6 d p0 vdd bias_mirror_six
xp1_7 d p0 vdd bias_mirror_six
xp1_8 d p0 vdd bias_mirror_six
xp1_9 d p0 vdd bias_mirror_six
xp1_10 d p0 vdd bias_mirror_six
xp1_11 d p0 vdd bias_mirror_six
xp1_12 d p0 vdd bias_mirror_six
xp1_13 d p0 vdd bias_mirror_six
xp1_14 d p0 vdd bias_mirror_six
xp1_15 d p0 vdd bias_mirror_six
xp1_16 d p0 vdd bias_mirror_six
xp1_17 d p0 vdd bias_mirror_six
xp1_18 d p0 vdd bias_mirror_six
xp1_19 d p0 vdd bias_mirror_six
xp1_20 d p0 vdd bias_mirror_six
xp1_21 d p0 vdd bias_mirror_six
xp1_22 d p0 vdd bias_mirror_six
xp1_23 d p0 vdd bias_mirror_six
xns1 d vdd rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ four quad fingers with the gate at vdd, near the on switch's density
xns2 d vdd rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xns3 d vdd rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xns4 d vdd rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xnm1 rs vbm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28 $ five of the main device's 25 fingers, so the ratio holds over process
xnm2 rs vbm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
xnm3 rs vbm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
xnm4 rs vbm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
xnm5 rs vbm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
xrs d vbm vss sky130_fd_pr__res_high_po w=0.35 l=14.3 $ 15 kohm level shift, low so vbm charges quickly at power-up
xcs d vbm sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, about ten times the load on vbm
xnk vbm iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28 $ 20 uA through the shift

* aux replica fed by the trimmed units
xpu0 s0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ one unit
xpu1_1 s1 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ two units
xpu1_2 s1 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xpu2_1 s2 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ four units
xpu2_2 s2 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xpu2_3 s2 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xpu2_4 s2 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xps0 vba trim0_b s0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ switch, drop well under the unit's headroom
xps1 vba trim1_b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xps2 vba trim2_b s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xna1 vba vba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ five of the aux device's 30 fingers, code 4 cancels the main g3
xna2 vba vba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xna3 vba vba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xna4 vba vba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xna5 vba vba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xnz vba zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.28 ps=1.28 $ code 0 pulls vba to vss

* trim decode
xi0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.28 ps=1.28 $ static pins, near minimum size
xi0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78
xi1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
xi1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78
xi2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
xi2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78
xz0p z1 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ NOR3 pull-up stack
xz1p z2 trim1 z1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xz2p zero trim2 z2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xz0n zero trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78
xz1n zero trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78
xz2n zero trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78

* bleed source bias
* vbp is the gate of a cascoded diode, so it stays a low-impedance node. The load-drop loop
* below sets the diode's current through the controlled part of its sink.
xn2_1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28 $ fixed part, about 55 uA, so the controlled part stays well above its threshold at every corner
xn2_2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
xn2_3 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
xnc1 bpr amp_out sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ controlled part, on bpr where a degenerated sink has headroom at ss_cold
xnc2 bpr amp_out sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xrd sink vss vss sky130_fd_pr__res_high_po w=0.35 l=3.4 $ 4 kohm, sets the loop's transconductance
xpb1 bpr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ three of the bleed device's 48 fingers
xpb2 bpr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xpb3 bpr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xpr1 vbp vbpc bpr bpr sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ three cascode fingers, in their own well like the core's
xpr2 vbp vbpc bpr bpr sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xpr3 vbp vbpc bpr bpr sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xrc vdd vbx vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ about 0.64 V at 100 uA, the bottom device's vdsat plus margin
xpc1 vbpc vbpc vbx vbx sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ cascode replica at its density, so vbpc tracks its vgs
xpc2 vbpc vbpc vbx vbx sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xpc3 vbpc vbpc vbx vbx sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xn3_1 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28 $ 100 uA, in triode at the slow corners where vbpc falls below 0.2 V
xn3_2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28
xn3_3 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28
xn3_4 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28
xn3_5 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=2.24 as=2.24 pd=16.28 ps=16.28

* switch reference
* One quad finger with its gate at vdd, drain under three load segments and source sunk from
* the reference, so replica_tp sits where tp sits without any main or bleed replica.
xqs replica_if vdd replica_tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ one quad finger
xqk1 replica_tp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28 $ about 115 uA, near the quad's current density, short so the reference node charges quickly at power-up
xqk2 replica_tp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
xqk3 replica_tp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
xqk4 replica_tp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
xqk5 replica_tp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
xqk6 replica_tp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.84 as=0.84 pd=6.28 ps=6.28
xql1 vdd replica_load1 vss sky130_fd_pr__res_high_po w=2.85 l=10.225 $ load segments, drain near the IF common mode
xql2 replica_load1 replica_load2 vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xql3 replica_load2 replica_if vss sky130_fd_pr__res_high_po w=2.85 l=10.225

* drop reference
* drop_ref = (vdd + replica_tp)/8, and the sense divider below gives the IF common mode over 4,
* so the loop holds the core's drop at half the on switch's gate-source voltage (vdd - tp)
* plus the floor term set by xnt.
xrt1 vdd ref_top1 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrt2 ref_top1 ref_top2 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrt3 ref_top2 ref_top3 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrt4 ref_top3 ref_top4 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrt5 ref_top4 ref_top5 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrt6 ref_top5 drop_ref vss sky130_fd_pr__res_high_po w=0.5 l=100
xrp1 replica_tp ref_tp1 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrp2 ref_tp1 ref_tp2 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrp3 ref_tp2 ref_tp3 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrp4 ref_tp3 ref_tp4 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrp5 ref_tp4 ref_tp5 vss sky130_fd_pr__res_high_po w=0.5 l=100
xrp6 ref_tp5 drop_ref vss sky130_fd_pr__res_high_po w=0.5 l=100
xrb1 drop_ref vss vss sky130_fd_pr__res_high_po w=0.5 l=100
* The sink below takes about 0.13 uA out of drop_ref, which adds 3 x 64 kohm x 0.13 uA to the
* target drop. The divider and the loads are both res_high_po, so this term is a fixed 0.04 mA
* of quad current at any resistor corner. Half the switch's gate-source voltage alone leaves the
* quad at 0.60 mA with fast, hot, 1.62 V, high-resistance corners (optable, schematic).
xnt drop_ref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78 $ long and narrow for 1/150 of the reference

* IF common-mode sense
* Six segments from each output and one to vss mirror the reference divider, so the two
* resistor corners cancel. The string loads each 640 ohm output with about 0.4 Mohm.
xsp1 sense_p sense_p1 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsp2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsp3 sense_p2 sense_p3 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsp4 sense_p3 sense_p4 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsp5 sense_p4 sense_p5 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsp6 sense_p5 sense vss sky130_fd_pr__res_high_po w=0.5 l=100
xsn1 sense_n sense_n1 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsn2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsn3 sense_n2 sense_n3 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsn4 sense_n3 sense_n4 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsn5 sense_n4 sense_n5 vss sky130_fd_pr__res_high_po w=0.5 l=100
xsn6 sense_n5 sense vss sky130_fd_pr__res_high_po w=0.5 l=100
xsb1 sense vss vss sky130_fd_pr__res_high_po w=0.5 l=100

* error amplifier
xet1 amp_tail p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ three units, 10 uA
xet2 amp_tail p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xet3 amp_tail p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xe1_1 amp_mirror drop_ref amp_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ small, so the sense pole stays well above the loop bandwidth
xe1_2 amp_mirror drop_ref amp_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xe2_1 amp_out sense amp_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xe2_2 amp_out sense amp_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xe3 amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ long, for output resistance and the loop's DC gain
xe4 amp_out amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28

* output clamp
* A follower holds amp_out a little below the controlled sink's threshold once the reference
* is up. Without it the output winds down to vss while the main bias comes up, and the climb
* back through the threshold on a small error outlasts the power-up budget.
xkp clamp_top p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ one unit, so the stack is up before the main bias
xkd1a clamp_top clamp_top clamp_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ sink fingers at about a sixth of their working density
xkd1b clamp_top clamp_top clamp_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xkd2a clamp_mid clamp_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xkd2b clamp_mid clamp_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xkf vdd clamp_top amp_out vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 $ half a sink finger's W/L, so it passes a few nA at most in operation (optable, schematic, corners and crossings)
xcc amp_out vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF, the dominant pole

.ends bias
