gunradar mixer zero Doppler: DC output for an RF tone at the LO frequency, four phases
.include bench/mixer.inc
.include bench/lo.inc

* one -25 dBm tone at the LO frequency
.param p_tone_dbm = -25
.param a_tone = {sqrt(8*100*1e-3*pwr(10, p_tone_dbm/10))}
.param phase = 0

vrf_p src_p 0 sin(0 {a_tone/2} {f_lo} 0 0 {phase})
vrf_n src_n 0 sin(0 {-a_tone/2} {f_lo} 0 0 {phase})
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

.options reltol=1e-4 klu

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n)
set wr_singlescale
set wr_vecnames

* one run and one file per phase
foreach angle 000 090 180 270
  alterparam phase = $angle
  reset
  tran 5p 40.1n 0 5p
  linearize
  let vif = v(if_p) - v(if_n)
  let vrf = v(rf_p) - v(rf_n)
  wrdata doppler_{$angle}.dat vif vrf
  destroy all
end
.endc
.end
