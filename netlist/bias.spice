* gunradar mixer bias: main, aux and bleed biases from the 20 uA reference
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
xn2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74 $ 100 uA, 1/16 of the bleed current, finger as the reference diode
xpb bpr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ bleed bottom device scaled by 1/16
xpr vbp vbpc bpr bpr sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ cascode scaled by 1/16, in its own well like the core's
xrc vdd vbx vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ about 0.64 V at 100 uA, the bottom device's vdsat plus margin
xpc vbpc vbpc vbx vbx sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ cascode replica at its density, so vbpc tracks its vgs
xn3 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74 $ 100 uA, in triode at the slow corners where vbpc falls below 0.2 V

.ends bias
