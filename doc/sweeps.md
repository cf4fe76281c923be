# Runs outside CI

These runs are too long for CI or sit at corners that the locked rows do not name. Each is a make target, and each result below names the command that made it. Failures stay in the record.

## Offset, 300 mismatch samples

`make offset-300` runs the offset bench at tt with 300 fixed-seed mismatch samples on the extracted comparator core (comp_preamp, comp_latch and comp_outlatch from `make layout`). Run on 2026-12-25:

| Figure | Value |
|---|---|
| Sigma | 2.35 mV (limit 4 mV) |
| Mean | 1.30 mV |
| Smallest and largest sample | -5.83 mV and 9.23 mV |


The mean of 1.3 mV is the core's systematic offset at tt, about 0.7 LSB.
