# Power over its limit once the logic was routed

The power bench had simulated sar_ctrl as a synthesised netlist with a first-estimate clock tree of six buffers and no wire loads, and gave 524 uW at tt. On the flow's routed netlist, with its clock tree and one capacitor per net for the routed wire capacitance, the same bench (`signoff sim signoff/intrip.toml power --corner tt`) gave 757 uW, over the 650 uW limit.

A hand-run deck of the routed logic alone at tt (the clock, a reset and a fixed decision pattern, no analog blocks) put the logic at 592 uW, against 375 uW for the old netlist. The difference is the clock. The kit has no falling-edge flip-flop, and the stock flow's clock tree step clones an inverter next to every falling-edge register (repair_clock_inverters), so 31 inverters toggled at 200 MHz behind nine tree buffers and 130 fF of clock wire. An explicit inverted clock in the RTL was tried on a copy and the flow cloned the inverters all the same.

Two changes brought the figure under the limit.

- The flow builds its tree from sg13g2_buf_2 without dummy loads, at 50 % utilisation and 0.75 placement density, with no buffers on the ports. This saved 84 uW on the logic.
- sar_ctrl loads the code on the falling edge of T11 straight from the DAC registers and the last decision, half a period before valid rises. The separate bank of ten decision registers, which held the result for half a period before the code registers took it, is gone.

With both, and with the decision moved to the last gate before each DAC register (design note on the decision's setup path), the power bench gives 622.7 uW at tt (578.3 uW from VDD, 44.4 uW from VREF), and its codes stay within 1 LSB of the sine held on the top plates.
