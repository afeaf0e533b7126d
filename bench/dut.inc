* gunradar mixer under test, at the chosen trim code
.include netlist/gunradar_mixer.spice
.include netlist/input_network.spice
.include netlist/bias.spice
.include netlist/lo_buffer.spice
.include netlist/mixer_core.spice

.include bench/instance.inc
