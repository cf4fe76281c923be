# Bootstrap switch tracking at slow_cold

A hand-run tracking deck (bootstrap_switch alone into 2.1 pF, the input stepped to 1.05 V through 50 ohm, slow_cold) first showed a time constant near 1.7 ns with a 5 um switch and a 97 fF boot capacitor, and a wider switch made it worse. The deck started with `uic` and an uncharged boot capacitor, so the first boost was only about 0.7 V. With a precharge phase in the stimulus the boost is 0.95 V and the time constant 0.6 ns for a 6 um switch with a 218 fF boot capacitor, inside the 0.7 ns tracking budget. The 6 um switch puts 6.6 fF outside the array on the top plate (top_parasitic bench, tt), within the 1 to 7 fF that the gain budget allows.
