# DAC settling: the convert bench's own measure read kickback, not settling

The first settling figure was taken in the convert bench: the comparator input difference at each strobe against its value 50 ps before clkc fell, over the nine conversions at tt. It came to 14.6 LSB, largest at the first decision (no DAC step before it) and falling with each decision, in step with the size of the differential input. That is the preamplifier's kickback, which is unequal on the two inputs while the overdrive is large, not the DAC.

The settle bench now measures the DAC alone. It is the converter's analog path with sar_ctrl's d_cosim view, q from a pattern that alternates each decision, and the comparator present as the load on cin with its clock held in reset, so nothing kicks the inputs. The input difference at each clkc rise is compared with its value at the next falling clock edge, before the following DAC step starts.

A first run of that bench gave 1.27 LSB at the second decision of the first frame. The bottom plates were still creeping up by about 1 mV/ns: VREF's board decoupling (1 ohm into 10 nF) was still charging from the supply ramp 25 ns earlier. The bench now judges the second and third frames only, and gives 0.015 LSB at tt and 0.059 LSB at slow_cold.
