* gunradar mixer bias: main, aux and bleed biases from the 20 uA reference, main and bleed each set by a replica loop
.subckt bias vdd vss iref trim0 trim1 trim2 vbm vba vbp vbpc

* reference and mirrors
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference diode, long for mirror accuracy
xn1 p0 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA into the pfet reference
xp0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ six 2 um units, so one unit is 3.3 uA

* main replica under the replica switch
* The replica switch's source (rs) must sit at tp, which is above vbm when fast and cold, so the
* loop node d is shifted 0.3 V above vbm by a resistor with a bypass cap that keeps the loop one-pole.
xp1 d p0 vdd vdd sky130_fd_pr__pfet_01v8 w=276 l=1 nf=138 ad=40.31 as=40.31 pd=318.3 ps=318.3 $ 138 units with the diode's 2 um finger, 460 uA
xns d vdd rs vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=16 ad=2.784 as=3.132 pd=23.84 ps=26.82 $ gate at vdd like the on quad switch, near its current density
xnm rs vbm vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ 1/5 of the main device with its 3 um finger, so the ratio holds over process
xrs d vbm vss sky130_fd_pr__res_high_po w=0.35 l=28.6 $ 30 kohm level shift
xcs d vbm sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, about ten times the load on vbm
xnk vbm iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA through the shift

* aux replica fed by the trimmed units
xpu0 s0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xpu1 s1 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units
xpu2 s2 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units
xps0 vba trim0_b s0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drop well under the unit's headroom
xps1 vba trim1_b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 vba trim2_b s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna vba vba vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 1/6 of the aux device with its 2 um finger, code 4 cancels the main g3
xnz vba zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code 0 pulls vba to vss

* trim decode
xi0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pins, near minimum size
xi0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xz0p z1 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR3 pull-up stack
xz1p z2 trim1 z1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz2p zero trim2 z2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz0n zero trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xz1n zero trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xz2n zero trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bleed source bias
* vbp is the gate of a cascoded diode, so it stays a low-impedance node. The load-drop loop
* below sets the diode's current through the controlled part of its sink.
xn2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ fixed part, about 75 uA, so the loop trims only a third
xnc bpr amp_out sink vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ controlled part, on bpr where a degenerated sink has headroom at ss_cold
xrd sink vss vss sky130_fd_pr__res_high_po w=0.35 l=3.4 $ 4 kohm, sets the loop's transconductance
xpb bpr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ bleed bottom device scaled by 1/16
xpr vbp vbpc bpr bpr sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ cascode scaled by 1/16, in its own well like the core's
xrc vdd vbx vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ about 0.64 V at 100 uA, the bottom device's vdsat plus margin
xpc vbpc vbpc vbx vbx sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ cascode replica at its density, so vbpc tracks its vgs
xn3 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74 $ 100 uA, in triode at the slow corners where vbpc falls below 0.2 V

* one core side at 1/5
* The main and aux devices scale by 5 and the bleed by 4.8 (48/10), so the core's quad current
* is 4.8 times the replica's plus a fixed 4 % of the main current (about 90 uA).
xqm replica_tp vbm vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ main, five of its 25 fingers; its mismatch sets most of the load-drop spread
xqa replica_tp vba vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ aux, six of its 30 fingers, so the trim code moves both sides alike
xqb replica_bp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ bleed bottom, ten of its 48 fingers
xqc replica_tp vbpc replica_bp replica_bp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ bleed cascode, own well as in the core
xqs replica_if vdd replica_tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on switch, one quad finger at about its density, so replica_tp sits at tp

* replica load
* Three of the core's load segments in series (each 1280 ohm, two of them make the 640 ohm
* load), so the replica follows the load over its corner and temperature.
xql1 vdd replica_load1 vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xql2 replica_load1 replica_load2 vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xql3 replica_load2 replica_if vss sky130_fd_pr__res_high_po w=2.85 l=10.225

* drop reference
* drop_ref = (vdd + replica_tp)/8, and the sense divider below gives replica_if/4, so the loop
* holds the replica's drop at half the on switch's gate-source voltage (vdd - tp). That drop
* follows the switch threshold rather than the supply, so it keeps its distance to the
* threshold, and like resistors take the resistor corner out.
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

* replica sense
* The division brings both inputs down to where a pfet pair works at 1.62 V, and takes a
* factor of four off the loop gain.
xst1 replica_if sense_top1 vss sky130_fd_pr__res_high_po w=0.5 l=100
xst2 sense_top1 sense_top2 vss sky130_fd_pr__res_high_po w=0.5 l=100
xst3 sense_top2 sense vss sky130_fd_pr__res_high_po w=0.5 l=100
xsb1 sense vss vss sky130_fd_pr__res_high_po w=0.5 l=100

* error amplifier
xet amp_tail p0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three units, 10 uA
xe1 amp_mirror drop_ref amp_tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ small, so the divider pole stays well above the loop bandwidth
xe2 amp_out sense amp_tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xe3 amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for output resistance and the loop's DC gain
xe4 amp_out amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc amp_out vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.4 pF, the dominant pole: 6 to 14 MHz closed loop, no peaking

.ends bias
