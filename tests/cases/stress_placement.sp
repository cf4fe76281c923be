stress generator cases: placement of the made-up blocks

XFE inp top sample vdd 0 frontend
XDR d b vref vdd 0 cdac_driver
XCK clk sample vdd 0 clock_gen
XLOGIC clk sample logic_cell
