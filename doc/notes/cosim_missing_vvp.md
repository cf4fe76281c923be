# d_cosim runs on without its compiled RTL

When build/sar_ctrl.vvp is missing, ngspice does not stop. It prints only
`Warning: mismatched XSPICE/co-simulator input counts: 4/0` (and 31/0 for the
outputs) and runs the transient with every sar_ctrl output left at its bridge's
undefined level. A hand-run deck of clock_gen with the d_cosim view of sar_ctrl (tt) showed it
after only the gate netlist had been rebuilt on an emptied build/, which
leaves out the Icarus image.

Build the `rtl` target before any deck that includes benches/sar_ctrl_cosim.spice,
and treat that warning in a bench log as a failed run.
