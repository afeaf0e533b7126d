gunradar mixer two-tone: conversion gain and IIP3 at 20 and 30 MHz IF
.include bench/mixer.inc
.include bench/lo.inc

* two -25 dBm tones, available power from the 100 ohm differential source
.param p_tone_dbm = -25
.param a_tone = {sqrt(8*100*1e-3*pwr(10, p_tone_dbm/10))}
.param f_one = {f_lo + 20e6}
.param f_two = {f_lo + 30e6}

vone_p src_p mid_p sin(0 {a_tone/2} {f_one})
vtwo_p mid_p 0 sin(0 {a_tone/2} {f_two})
vone_n src_n mid_n sin(0 {-a_tone/2} {f_one})
vtwo_n mid_n 0 sin(0 {-a_tone/2} {f_two})
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

.options reltol=1e-5

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n)
tran 1p 130n 0 1p
linearize
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vsrc = v(src_p) - v(src_n)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vif vrf vsrc
.endc
.end
