# Magic's port command fails inside a namespace

`port make` returns an error with an empty message when it is called from a proc in a Tcl namespace, here `core::pin` in layout/core.tcl, although the same call works at the global level. Magic 8.3.629 under the kit's magicrc showed it on the first run of the layout script, which stopped before writing any GDS.

core::pin runs the command at the global level with `uplevel #0`. The port is then made, and the LVS match finds all seven ports of each cell.
