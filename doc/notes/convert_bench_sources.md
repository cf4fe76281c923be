# Convert bench: slow VCM source and edges counted during reset

The first convert run at tt (`signoff sim signoff/intrip.toml convert --corner tt`) showed cinp and cinn reset to 0.46 V instead of 0.6 V. The bench's VCM source had 100 ohm into 1 nF of board decoupling, a 100 ns time constant behind a 20 ns supply ramp, so VCM was still rising through the first conversions. The series resistor is now 10 ohm, the same 10 ns as the reference.

The same run paired every code with the input at the wrong sampling edge. While rst_n is low, sar_ctrl holds sample_en high and clock_gen lets sample follow the clock, so the first falling edges of sample come from reset. The bench now counts sampling edges from the release of rst_n, and reads the input differential at each counted edge.

The largest device voltages were not printed, because ngspice's max() takes two vectors. vecmax() gives the largest value of one vector.
