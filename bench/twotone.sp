gunradar mixer two-tone: conversion gain and IIP3 at 20 and 30 MHz IF
.include bench/mixer.inc
.include bench/lo.inc

.include bench/twotone.inc

.options reltol=1e-5 klu

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(src_p) v(src_n)
tran 2p 130n 0 2p
linearize
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vsrc = v(src_p) - v(src_n)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vif vrf vsrc
.endc
.end
