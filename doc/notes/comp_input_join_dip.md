# comp_input: cb dips below ground on join

When join rises, MN1 lets go of cb, MN9 pulls x down and MP6 starts to charge the gate g from ct. Until the gate is high enough for MN10 to connect cb to its reference, cb floats. The charge that g takes from ct pulls ct down, and cb follows it through CB. The deck that found the series switch stress (described in the note on the series switch gate stress) showed cb at -0.19 V with the original circuit at fast_hot. Join minus cb then puts about 1.5 V across MN9, and MP7 sees the same from gate to drain.

Referring the boost to the top plate made this worse. MN10 is now a minimum device that reaches cb only after the gate is above the top plate, and the smaller CB gives way more. cb reached -0.29 V, and the convert bench at fast_hot gave 1.46 V between join and cb.

MP3 is now 1.5 um. It keeps ct near vdd while g charges, so most of the gate charge comes from vdd instead of from CB. cb then stays above -0.16 V in the deck. A clean cure needs cb held near ground until the gate is up, without a path from the top plate to ground through MN10 in the meantime. That is not built.
