intrip convert: eight DC inputs after a supply ramp

.include $ROOT/circuits/sar_adc.spice
.include $ROOT/benches/sar_ctrl_cosim.spice
.include $ROOT/benches/converter_rig.spice
.include $ROOT/benches/convert_run.spice

.end
