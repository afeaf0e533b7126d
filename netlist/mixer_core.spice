* gunradar mixer core: DS transconductor, bleeding sources, quad, loads, last LO inverters
* Each device is written as the single fingers that the layout draws, with the extraction's
* per-finger junction areas, because the kit's models give a multi-finger instance another
* current than the same fingers drawn singly.

* main device: 25 fingers of 3 um, 2.2 mA near its most negative g3, gm 18.4 mS
.subckt core_main d g s
x1 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x2 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x3 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x4 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x5 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x6 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x7 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x8 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x9 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x10 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x11 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x12 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x13 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x14 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x15 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x16 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x17 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x18 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x19 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x20 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x21 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x22 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x23 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x24 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
x25 d g s s sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.42 as=0.42 pd=3.28 ps=3.28
.ends core_main

* aux device: 30 fingers of 2 um, weak inversion, about 80 uA at code 4 cancels the main g3
.subckt core_aux d g s
x1 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x2 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x3 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x4 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x5 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x6 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x7 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x8 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x9 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x10 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x11 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x12 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x13 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x14 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x15 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x16 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x17 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x18 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x19 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x20 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x21 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x22 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x23 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x24 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x25 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x26 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x27 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x28 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x29 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
x30 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
.ends core_aux

* bleed bottom device: 48 fingers of 4 um, 1.6 mA at 0.35 V overdrive
.subckt core_bleed d g s
x1 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x2 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x3 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x4 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x5 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x6 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x7 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x8 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x9 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x10 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x11 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x12 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x13 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x14 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x15 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x16 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x17 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x18 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x19 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x20 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x21 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x22 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x23 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x24 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x25 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x26 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x27 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x28 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x29 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x30 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x31 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x32 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x33 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x34 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x35 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x36 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x37 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x38 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x39 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x40 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x41 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x42 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x43 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x44 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x45 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x46 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x47 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x48 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends core_bleed

* bleed cascode: 48 fingers of 4 um in a well on its own source, so its vgs leaves the bottom
* device at least 0.1 V over vdsat
.subckt core_cascode d g s
x1 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x2 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x3 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x4 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x5 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x6 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x7 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x8 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x9 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x10 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x11 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x12 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x13 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x14 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x15 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x16 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x17 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x18 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x19 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x20 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x21 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x22 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x23 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x24 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x25 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x26 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x27 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x28 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x29 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x30 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x31 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x32 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x33 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x34 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x35 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x36 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x37 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x38 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x39 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x40 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x41 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x42 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x43 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x44 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x45 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x46 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x47 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x48 d g s s sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends core_cascode

* quad switch: 6 fingers of 4 um, wide for gm against the main device's output conductance
.subckt core_switch d g s b
x1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x2 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x3 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x4 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x5 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
x6 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends core_switch

* last LO inverter, ratioed so the phases cross high
.subckt core_lo_inverter out in vdd vss
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp3 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp4 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp5 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp6 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp7 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp8 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp9 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp10 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp11 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xp12 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
xn2 out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
xn3 out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
xn4 out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78
.ends core_lo_inverter

.subckt mixer_core vdd vss gp gn ap an vbp vbpc lo_a lo_b if_p if_n

* main transconductor
xm1 tp gp vss core_main
xm2 tn gn vss core_main

* DS aux devices
xa1 tp ap vss core_aux
xa2 tn an vss core_aux

* cascoded bleeding sources
xb1 bp vbp vdd core_bleed
xb2 bn vbp vdd core_bleed
xc1 tp vbpc bp core_cascode
xc2 tn vbpc bn core_cascode

* switching quad
xq1 if_p ga tp vss core_switch
xq2 if_n gb tp vss core_switch
xq3 if_n ga tn vss core_switch
xq4 if_p gb tn vss core_switch

* loads
xrl1a vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=10.225 $ two in parallel give 640 ohm with the heads, load drop plus IF swing well below the switch threshold
xrl1b vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xrl2a vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=10.225
xrl2b vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=10.225

* last LO inverters
* The pfet (48 um) is strong and also supplies the quad channel charge, and the weak nfet
* (10 um) falls late, which lifts the crossing.
xla ga lo_a vdd vss core_lo_inverter
xlb gb lo_b vdd vss core_lo_inverter

.ends mixer_core
