intrip convert with the synthesised logic: eight DC inputs after a supply ramp

.include $ROOT/circuits/sar_adc.spice
.include $ROOT/build/sar_ctrl_gates.spice
.include $ROOT/benches/converter_rig.spice
.include $ROOT/benches/convert_run.spice

* At reltol=1e-4 the run at slow_cold had not finished after 70 minutes.
.option reltol=1e-3

.end
