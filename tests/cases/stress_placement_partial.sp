stress generator cases: a placement without clock_gen

XFE inp top sample vdd 0 frontend
XDR d b vref vdd 0 cdac_driver
