# join delay from a long-channel inverter chain

The first join delay line used four inverters at L = 1 um (0.3/0.6 um). At tt
join rose 1.83 ns after sample fell, too close to the 2.9 ns to the first strobe
once slow_cold stretches it. At L = 0.8 um it was still 1.30 ns. The delay grows
much faster than linearly with L (a hand-run deck of clock_gen alone, driven by the 200 MHz clock through 50 ohm with sample_en and comp_en from pulse sources, each output loaded with its wire estimate, tt).

At L = 0.6 um the delay is 0.83 ns at tt, 0.94 ns at slow_cold and 0.77 ns at
fast_hot, so the chain stays inside the 0.5 ns to 2.9 ns window at every corner.
