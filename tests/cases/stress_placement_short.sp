stress generator cases: a subcircuit placed with one net too few

XFE inp top sample 0 frontend
XDR d b vref vdd 0 cdac_driver
XCK clk sample vdd 0 clock_gen
