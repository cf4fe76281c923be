# comp_input: cb dips below ground on join

When join rises, MN1 lets go of cb, MN9 pulls x down and MP6 starts to charge the gate g from ct. Until the gate is high enough for MN10 or MN12 to connect cb to its reference, cb floats. The charge that g takes from ct pulls ct down, and cb follows it through CB. The deck described in the note on the series switch gate stress showed cb at -0.19 V with the original circuit at fast_hot, and -0.26 V at slow_cold. Join minus cb then puts up to 1.5 V across MN9 for a moment, and MP7 sees the same from gate to drain. In the convert bench the same dip gave 1.35 V at fast_hot, because join is still rising when cb is lowest.

Referring the boost to the top plate first made this worse. A minimum MN10 reaches cb only once the gate is above the top plate, and the smaller CB gives way more, so cb reached -0.29 V and the convert bench gave 1.46 V between join and cb.

MP3 is now 2 um. It keeps ct near vdd while g charges, so most of the gate charge comes from vdd instead of from CB. With MP3 and MN12 the convert bench gives 1.33 V between join and cb at fast_hot, against 1.35 V in the original circuit, 1.31 V at sf and 1.29 V at tt. A 1.5 um MP3 still left 1.33 V at sf. A clean cure needs cb held near ground until the gate is up, without a path from the top plate to ground through MN10 in the meantime. That is not built.
