# Preamplifier routing coupled the drains unequally to the tail

## Failure

The first drawn comp_preamp passed DRC and LVS, but the coupling capacitances in its extracted netlist (`signoff extract signoff/core.toml comp_preamp`) were not mirror pairs. din coupled 3.04 fF to the tail and dip only 2.68 fF, and inp coupled 2.43 fF to the tail against 2.14 fF for inn. dip and din carry roughly 30 fF each, so the 0.36 fF difference is about 1 % of the node, which a hand estimate puts near a millivolt of systematic offset in the integrating stage.

Both came from metal3 tracks that had a neighbour on one side only. In row 2 the din track lay between the tail and dip tracks while the dip track was at the row's edge, so din ran next to the tail for its whole 4.2 um and dip did not. In the channel between the rows the lower input track (inp) lay 0.31 um from the row 2 tail track, while the upper one (inn) had the other input's strap track above it.

## Fix

Row 2 now has a tail track on both sides of its two drain tracks, so each drain sees the tail on one side and the other drain on the other. A tail track above the upper input track mirrors the row 2 tail below the lower one, at the same spacing. The drain verticals moved out to 1.23 um from the axis, which also cut the input to drain coupling from 1.29 to 0.92 fF. Every pair of mirrored couplings in the extracted netlist now agrees within 0.01 fF. The offset deck (the comparator fed through the top plates and series switches, binary search on the input) at tt without mismatch gives -0.03 mV with the extracted preamplifier and latch and -0.23 mV on the schematic.
