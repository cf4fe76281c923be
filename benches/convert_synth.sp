intrip convert with the routed logic on kit cells: eight DC inputs after a supply ramp

.include $ROOT/circuits/sar_adc.spice
.include $ROOT/build/flow/sar_ctrl_routed.spice
.include $ROOT/benches/converter_rig.spice
.include $ROOT/benches/convert_run.spice

* At reltol=1e-4 the run at slow_cold had not finished after 70 minutes.
.option reltol=1e-3

* Nodes that only leakage holds (between off devices in the cells' stacks) fall
* below ngspice's default pivot threshold at slow_cold, and the ordering chosen
* around them multiplies the matrix fill-in. A lower pivtol keeps the ordering
* of the other corners (design note on kit cell speed at slow_cold).
.option pivtol=1e-20

.end
