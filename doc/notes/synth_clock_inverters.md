# One clock inverter per falling-edge flip-flop

sg13g2_stdcell has no falling-edge flip-flop, so `dfflibmap` maps each of the
29 falling-edge registers of sar_ctrl onto sg13g2_dfrbpq_1 with its own inverter
on the clock. ABC does not merge those inverters because they sit on clock pins,
and the first netlist had 35 inverters and 29 separate inverted clock nets
(`yosys -c scripts/synth.tcl`, typical Liberty).

An `opt_merge` right after `dfflibmap` folds them into one inverter, so the
falling-edge registers share one net (clk_b) and one set of leaf buffers.

That synthesis script has since been replaced by the stock OpenROAD flow, whose clock tree step clones the inverters again; the design note on the routed logic's power gives what that cost and what was done about it.
