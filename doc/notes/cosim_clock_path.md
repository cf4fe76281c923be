# d_cosim view: the clock-to-DAC path was counted three times

The first d_cosim view of sar_ctrl put 0.45 ns on the input bridge, 0.45 ns on d_cosim's own output delay and a 0.45 ns edge on the output bridge, besides the kit buffers at the pins. That made 1.31 ns from the clock pin to a DAC driver input at tt, where the synthesised logic has one clock tree and one flip-flop. At slow_cold the MSB step then started about 1.45 ns after the falling edge and took most of the DAC's settling time.

The synthesised netlist was measured on transistors with a short deck: sar_ctrl on kit cells, the clock through 50 ohm, reset released in a low phase, q held high, and both DAC drivers with their arrays as the load. The falling clock edge reaches the DAC pins after 0.45 ns at tt, 0.70 ns at slow_cold and 0.31 ns at fast_hot (latest of six pin edges, logic_delay bench).

The view now carries the clock tree on transistors. The clock pin drives the kit's root buffer, an inverter and one leaf buffer for each edge, each leaf loaded as by twelve flip-flops. One kit flip-flop on each leaf toggles on its edge, and the wrapper rebuilds the model's clock as the exclusive OR of the two toggles, so the model's registers switch one flip-flop delay after the tree at every corner. The bridges and d_cosim keep 1 ps each, and the output bridge has 30 ps edges into the kit buffer that drives each pin. The same deck with this view (cosim_delay bench) gives 0.49 ns at tt, 0.78 ns at slow_cold and 0.35 ns at fast_hot, 0.04 to 0.07 ns later than the synthesised logic, so the DAC settling figures of the convert bench err on the safe side.

The gate netlist at slow_cold ran past the bench's 8-minute limit at reltol=1e-4. The logic_delay deck runs at reltol=1e-3, which moved the tt figure by 5 ps.
