intrip logic delay: routed sar_ctrl on kit cells, clock pin to DAC pins

.include $ROOT/build/flow/sar_ctrl_routed.spice
.include $ROOT/benches/logic_delay_rig.spice

* Lower the absolute pivot threshold so that the solver keeps its diagonal pivots. At
* slow_cold the nodes held only by leakage fall below the default 1e-13 S, and the pivots
* chosen around them gave 17 times the fill-in and a run 23 times longer.
.option pivtol=1e-20

.end
