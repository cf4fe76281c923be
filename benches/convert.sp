intrip convert: eight DC inputs after a supply ramp

.include $ROOT/circuits/sar_adc.spice
.include $ROOT/benches/sar_ctrl_cosim.spice
.include $ROOT/benches/converter_rig.spice
.include $ROOT/benches/convert_run.spice

* Lower the absolute pivot threshold, as in the logic_delay bench. At slow_cold it
* cut the run's CPU time from 18.9 to 17.0 minutes with the same codes and figures.
.option pivtol=1e-20

.end
