# Comparator latch offset

## Failure

The first cut of comp_latch used minimum-length input devices (XIP, XIN at 2/0.13 um) and a 2/0.2 um PMOS cross-coupled pair, and comp_preamp used a 4 um tail. The hand-run offset deck at tt with the kit's mismatch library gave a sigma of 4.65 mV over 20 seeds, above the 4 mV limit. Runs with mismatch switched off per device (`mm_ok=0`) split it into 2.2 mV from the input pair and 5.6 mV from the latch referred to the input. With only one group left on, the PMOS cross-coupled pair gave 2.0 mV, XIP and XIN 1.3 mV and the NMOS cross-coupled pair 0.2 mV.

Two effects add up. The PMOS pair is fully on while XIP and XIN hold the outputs low, so its current mismatch goes straight into the decision. The preamplifier also gives only about 4 before the latch fires, and with the large tail the kickback through the 1.3 kohm series switch halves the input difference during most of the integration.

## Fix

The PMOS pair is 6/0.5 um (3 um2 each) and XIP and XIN are 4/0.5 um. The preamplifier tail is 1/0.13 um, so the pair runs at a higher gm/Id and integrates for about 0.37 ns at tt, long enough for the kickback to settle early. The latch part fell to 1.6 mV, and `signoff sim signoff/intrip.toml offset --corner tt` gives 2.34 mV over 40 samples (2.28 mV at slow_cold, 2.47 mV at fast_hot). The cost is delay, 1.01 ns at slow_cold against the 1.8 ns limit.
