* gunradar mixer testbench core: DUT, supply, reference, trim code, IF loads

* chosen trim code, the same in every bench
.param trim_code = 4

.param trim0_level = {vdd*(trim_code - 2*floor(trim_code/2))}
.param trim1_level = {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
.param trim2_level = {vdd*floor(trim_code/4)}

.include netlist/gunradar_mixer.spice
.include netlist/input_network.spice
.include netlist/bias.spice
.include netlist/lo_buffer.spice
.include netlist/mixer_core.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref trim0 trim1 trim2 gunradar_mixer

vdd vdd 0 {vdd}
iref vdd iref 20u
vtrim0 trim0 0 {trim0_level}
vtrim1 trim1 0 {trim1_level}
vtrim2 trim2 0 {trim2_level}

* next stage
cload_p if_p 0 2p
cload_n if_n 0 2p
