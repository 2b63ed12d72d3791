# hiplet_int1 drawn: the two unused ports were shorted

**Seen.** `signoff extract signoff/hiplet_int1.toml hiplet_int1`, 2026-12-23: "the ports p1e_b
and p2e_b are shorted".

**Cause.** p1e_b and p2e_b are ports of hiplet_int1 that no device uses. The script gave each
port with no terminal a pin track, both at the same height and place, so the two pins were one
piece of metal3.

**Fix.** Each such port gets its own track, one pitch above the last. The extracted netlist has
both as separate, unconnected ports, as in the schematic.
