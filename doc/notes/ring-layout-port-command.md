# A Tcl procedure named port broke every generated device

The first drawing of the ring (cells/ring/layout.tcl) defined its own Tcl procedures `port` (to label the
ports), `net`, `via`, `rect` and others. Magic's device generators for the kit (`magic::gencell sg13g2::...`,
with `doports 1`) call Magic's own `port` command while they draw, so they called the script's procedure
instead and stopped part way through each device: the transistors came out with contacts on one side only and
no gate contact. `signoff extract signoff/ring.toml ring` then reported 213 nets in the layout against 61 in
the schematic and every band and bias port without its gates.

Every procedure of the script now starts with `r_` (`r_port`, `r_rect`, `r_hook`, ...), so none can shadow a
Magic command. With that the layout matched the schematic.
