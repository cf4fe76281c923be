# Latch gate tracks straddled the well edge

## Failure

In the first drawn comp_latch the two gate tracks that cross the channel, outp above and outn below, lay on either side of the n-well edge. The extracted netlist (`signoff extract signoff/core.toml comp_latch`) gave outp 0.98 fF to vdd and 1.30 fF to vss, and outn 0.95 fF and 1.38 fF, because Magic takes metal over the well as coupling to vdd and metal over the substrate as coupling to vss. The totals matched, but the split did not.

## Fix

The well now starts above the channel, so both tracks lie over the substrate. A vss track runs on the outer side of each gate track at the same spacing, and both hang on one metal4 vertical from the substrate tie through vias alone, so that no metal1 or metal2 of the tie sits next to only one of them. The mirrored couplings of outp and outn now agree within 0.001 fF.
