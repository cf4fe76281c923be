# sar_ctrl: one register per decision, and the lines that leave it

Each decision is now held in exactly one register, decision[k], taken on the falling edge. The N driver takes its true output and the P driver its inverted one (decision_b), and code[9:1] is loaded from the same register at the end of T11. A decision that resolves at the capture edge can therefore be taken either way, but both arrays and the code take it the same way. The decode that used to sit behind separate P and N registers (the bit's reset level, its test level and its decided level) moved into cdac_driver: the first gate of each bit is a complex gate on the lines park, park_b, tested (t), pending (p) and the decision (d).

| Bit | First gate of cdac_driver | Plate |
|---|---|---|
| 8 | NOR3 of park, p8 and d8 | park or p8 or d8 |
| 7 to 0 | OAI211 of park_b, t and (p or d) | not park and t and (p or d) |

The reset code is p high and t low, the test of bit k is p and t high, and a decided bit has p low and t high. Bit k's t line is bit k+1's pending line inverted. park, asserted for T0, holds every bit at its reset level, so the return needs no change on the decision lines. Every other line to the drivers leaves a register of its own.

The decision register clears in T0, so at the edge that decides bit k the P line can only fall and the N line can only rise. The P plate moves when the later of pending and decision_b has fallen, so it never pulses. The N plate can show a short low pulse on a decision of 1 if pending falls before decision rises. Both lines leave the same clock edge, and the settle bench, whose q alternates so that every bit is decided both ways, measures the residue at each strobe with that pulse included.

## Failure: a gate behind park

The first cut combined park with the period decode in sar_ctrl, so the return went through one gate after park's register. The flow (scripts/flow.tcl, as the flow bench runs it, slow Liberty at 125 C with the 5 % derate) gave -0.36 ns of setup slack on that path against the 0.9 ns from the rising edge of T0. park and park_b now leave two registers of their own, and the decode is in the predriver.

## Failure: the inverted decision line

With one register per decision, decision_b passes through an inverter after the register, and that was the only path left failing. The decision registers stay on the ungated clock, so the fix had to come from the load on the register or from the clock tree.

| Attempt | Setup slack | Hold slack |
|---|---|---|
| Inverted line through sg13g2_inv_4, tree of sg13g2_buf_2 | -0.045 ns | +0.16 ns |
| Predriver's decision nMOS cut to 1 um, line loads set from the gate widths | -0.044 ns | +0.09 ns |
| Clock tree of sg13g2_buf_4 | +0.045 ns | +0.10 ns |

Cutting the decision line's load moved the slack by only 1 ps, because the register's clock-to-output delay into the inverter and the port is set mostly by the register's own output stage. The tree of sg13g2_buf_4 brings the falling edge to the decision registers 0.13 ns sooner (0.36 ns against 0.49 ns at the slow corner). That time comes from the decision's setup path, q to the decision register, which keeps +0.055 ns and is now the worst path in the design. All three rows come from scripts/flow.tcl at the slow and fast Liberty corners with the 5 % derate.

The routed logic on kit cells, in the logic_delay bench at slow_cold, puts decision_b[8] at 0.762 ns after the falling clock edge at the pin, the slowest of its lines, and park at 0.72 ns after the rising edge of T0.

## Failure: the power row

The first cut held tested in eight registers of its own beside pending, so that no DAC line but decision_b passed a gate. With the tree of sg13g2_buf_4, the power bench at tt (whole converter with the routed logic) gave 692 uW, against the 650 uW limit and 622.7 uW before this change. The flow's power report, which is at the slow Liberty corner, put 28 uW of the rise on the tree of sg13g2_buf_4 against one of sg13g2_buf_2, and most of the rest on the clock pins of the eleven registers that the change had added. tested is now the next bit's pending line through an inverter, which the tree of sg13g2_buf_4 leaves room for (setup slack +0.042 ns, hold slack +0.072 ns). The eight registers are gone, and the flow's report fell from 590 uW to 506 uW.
