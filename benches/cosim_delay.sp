intrip cosim delay: the d_cosim view of sar_ctrl, clock pin to DAC pins

.include $ROOT/benches/sar_ctrl_cosim.spice
.include $ROOT/benches/logic_delay_rig.spice

.end
