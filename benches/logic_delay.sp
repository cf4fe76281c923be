intrip logic delay: synthesised sar_ctrl on kit cells, clock pin to DAC pins

.include $ROOT/build/sar_ctrl_gates.spice
.include $ROOT/benches/logic_delay_rig.spice

* The kit cells at slow_cold ran past 8 minutes at reltol=1e-4.
.option reltol=1e-3

.end
