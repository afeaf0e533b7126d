* gunradar mixer instance at the chosen trim code

* chosen trim code, the same in every bench
.param trim_code = 4

.param trim0_level = {vdd*(trim_code - 2*floor(trim_code/2))}
.param trim1_level = {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
.param trim2_level = {vdd*floor(trim_code/4)}

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref trim0 trim1 trim2 gunradar_mixer
