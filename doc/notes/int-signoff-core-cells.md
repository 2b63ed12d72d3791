# int: the AC benches' integrator cores were not supplied by signoff

**Seen** (`signoff sim signoff/hiplet.toml stab --corner tt`): "unknown subckt ...
hiplet_int1_core"; the run folder's cells.spice was empty.

**Cause**: the gain and stab benches open the loops on hiplet_int1_core / hiplet_int2_core
(the integrators' circuits with their loop-break pins apart; hiplet_int1/hiplet_int2 join
those pins). signoff supplies a cell's file only to a deck that instantiates the listed cell,
and these decks named only the cores.

**Fix**: each AC deck also holds one unpowered instance of hiplet_int1 and of hiplet_int2
(every pin at 0 V), so that their files, which define the cores, are supplied. Open point: once
INT1 is drawn and extracted, the extracted hiplet_int1 will have no core with break pins; the
AC benches will then need the break carried into the layout's netlist (or another method).

Later (2026-12-23): the cores are gone. hiplet_int1 and hiplet_int2 carry the loop-break pins
themselves (joined in hiplet_top), and the AC benches hold the cells by their pins.
