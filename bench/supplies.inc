* supply, reference, trim code and IF loads of the mixer instance
vdd vdd 0 {vdd}
iref vdd iref 20u
vtrim0 trim0 0 {trim0_level}
vtrim1 trim1 0 {trim1_level}
vtrim2 trim2 0 {trim2_level}

* next stage
cload_p if_p 0 2p
cload_n if_n 0 2p
