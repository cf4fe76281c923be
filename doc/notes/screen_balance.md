# Screen: a balanced test pair has no window at slow_cold

The first cut of the comp_outlatch screen followed the testable latch as published: MTP from vdd and MTN to vss, both on while phi_t is low, sized so that their balance voltage on the storage node sits at the forward inverter's trip point. Two things stopped it.

The balance of a plain pair does not follow the trip point. In hand-run DC decks (comp_outlatch's forward inverter at 2u/1u and L = 0.13u, with the test pair's balance voltage solved at each corner while its length was swept from 0.13u to 2u), the pair sized for balance at tt lands 80 to 150 mV away at one corner or another, whatever its length. A short pair follows the P to N skew badly (about 150 mV at sf and fs), a long pair follows supply and temperature badly (about 150 mV at slow_cold and fast_hot). A replica of the forward inverter, diode-connected behind MTP and MTN, tracked within 2 mV at every corner once its fingers had the forward inverter's own width.

Tracking was not enough. A transient that offset the replica's gate (hand-run deck, slow_cold, replica at 2u/1u, 1 Gohm open) flipped both defective latches only while the balance sat within about 5 mV of the trip point. At 1.08 V and -40 C the sum of the two thresholds is close to vdd, so the branch that remains after an open barely conducts while q sits near mid-rail, and the latch that is left near its trip point does not resolve within the 2.5 ns before q is sampled. A hand-run search of the same kind at slow_cold returned 0.2 to 5.6 Mohm, or no detection at all, over the sizes tried, and the release of phi_t alone moved the storage node by 40 mV.

The fix steers the fight by the state. A transmission gate samples qb while phi_t is high and holds it during the pulse. That sample turns on the switch in series with MTP when q was 1 and the one in series with MTN when q was 0, so the pulse pushes the storage node toward the opposite rail and the test is a plain ratio between a long test transistor and the branch under test. You no longer depend on a balance voltage, and a defective latch flips during the pulse instead of after it. The screen bench then gave 10.7 to 15.7 kohm for the n branch and 8.7 to 9.6 kohm for the p branch over the five corners, while the defect-free storage node stays below 0.1 V, or within 0.15 V of vdd, through the pulse.
