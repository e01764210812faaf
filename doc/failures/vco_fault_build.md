# Open-drain fault stopped in its own build

With the drawn VCO simulated from build/extracted/vco_merged.spice, the planted fault tests/faults/vco_drain_open.patch was first given `build = "make layout extracted"`, so that the merged netlist would follow the faulty layout. In the clean-clone CI run of commit a4cf86b signoff reported the fault as not caught: `signoff extract` runs the layout-against-schematic match before it writes a netlist, so on the faulty layout the build stopped before LVS could run, and a build that fails is no catch.

## Fix

The fault builds with `make layout` alone, as before. LVS reads the layout, not the merged netlist, so it still sees the open drain. `signoff run signoff/vco.toml --only faults` on commit 9248259 caught it, and the whole run of signoff/vco.toml on commit d9ce7df ended SIGNOFF PASS.
