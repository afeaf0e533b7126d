* gunradar mixer testbench core: DUT, supply, reference, trim code, IF loads
.include bench/dut.inc
.include bench/supplies.inc
