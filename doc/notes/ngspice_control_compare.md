# ngspice control blocks: compare with gt and lt

The first screen_good deck compared its measures with `>` and `<` inside `.control`, and every run of `signoff sim signoff/intrip.toml screen_good --corner tt` stopped with "ambiguous output redirect". The control language reads `>` and `<` as output and input redirection, even inside `let` and `if`.

Write comparisons as `gt`, `lt`, `ge` and `le`, and join them with `and` or `or`. The same deck also failed earlier because `.param vdd` is not a vector in the control block, so the deck now measures v(vdd) and scales its thresholds from that.
