# Noise bench input pole

## Failure

The first benches/noise.sp drove the held preamplifier copy like the other benches, from a source through 10 kohm onto the 2.1 pF top plate and then 1.3 kohm to the gate. `signoff sim signoff/intrip.toml noise --corner tt` reported a differential gain of 0.02 at 1 GHz, because the 10 kohm and 2.1 pF form a pole at 7.6 MHz. The input-referred noise was then divided by a gain that the converter never sees.

## Fix

The held copy is driven at the top plates, which 2.1 pF holds at AC ground at these frequencies, so only the 1.3 kohm series switch stays in the signal path. The gain at 1 GHz is 3.2 and the estimate is 0.27 mV at tt.
