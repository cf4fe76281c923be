# sar_ctrl: the decision missed its falling edge at the slow corner

The first pass of sar_ctrl through the stock flow (slow and fast Liberty, 5 % derate, `signoff sim signoff/intrip.toml flow`) gave a setup slack of -0.17 to -0.24 ns at the slow corner. Every failing path ran from q into a DAC register. q is constrained to arrive 2.2 ns after the rising edge at the pin (the strobe at 0.4 ns plus the 1.8 ns delay row), and it is registered on the falling edge plus about 0.42 ns of clock tree, less a 0.2 ns setup time, so the logic between the pin and the register has about 0.5 ns. Synthesis had merged the period decode into the decision's path and left five gates behind q (a buffer, nand2b, a rebuffer, nor4 and a21o, 0.72 ns).

Clock skew cannot help. The same registers drive the DAC pins, which must switch within 0.9 ns of the falling edge, and that path had 0.03 ns to spare, so the 1.2 ns from q at the pin to the DAC pins holds the input buffering, one gate, the setup time, the clock-to-output delay and the output wire, whatever the tree's latency.

## Fix

The RTL now builds each DAC bit's next state as a select between the decision and a held value that is computed from the period alone (take, hold_p, hold_n). The select is a small module of its own (dac_select, and dac_select_inverted for the p side, which takes the inverted decision) with keep_hierarchy, so synthesis keeps the decision on the last gate before the register. Bit 8, which resets to 1, is stored inverted, because the kit has no set flip-flop and the inverter that synthesis would put in front of a reset register lands on q's path. The code's last bit goes through the same select. The code is also loaded on the falling edge of T11 directly from the DAC registers and q, which removed the separate bank of ten decision registers.

| Attempt | Setup slack, slow corner |
|---|---|
| First pass through the flow | -0.166 ns |
| One-hot period counter | -0.224 ns |
| Input ports without buffers | -0.072 ns |
| Held values kept as wires, decision on a behavioural select | -0.056 to -0.244 ns |
| The select as its own module | -0.074 ns |
| Bit 8 stored inverted | -0.068 ns |
| An inverted select for the p side, the code's last bit through a select | +0.024 ns |

The hold slack of the final netlist is 0.21 ns at the fast corner and no routing violation is left. The logic bench and the reset test pass on the final RTL. The first three rows were hand-run copies of the flow; the last four are the flow bench (`signoff sim signoff/intrip.toml flow`).
