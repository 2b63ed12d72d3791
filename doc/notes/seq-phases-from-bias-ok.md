# Phases started from bias_ok: three more refresh cycles, still 40 mV at the release

**Tried** (a candidate of design review R15, the common mode after a long power-down). The
clock generator's clk_en pin taken from bias_ok in place of the sequencer's clk_en, so that the
phases, and with them the CMFB refresh, start as soon as bias_ok rises instead of three clock
edges later (the sequencer's two-flop synchroniser and its clk_en flip-flop). Run on a copy of
the sleep bench's ss deck (plain ngspice with signoff's .spiceinit, 2026-12-24, INT1 extracted,
the other blocks schematic, the sleep bench's xtrtol 7), the sequencer unchanged.

**Seen.** The phases start at 7.3 us instead of 10.3 us; int_rst still falls at 16.12 us and valid
rises at 20.02 us. INT1's output common mode is 39.5 mV from vcmo when int_rst falls (205.8 mV
without the change) and 11.3 mV at valid (35.4 mV); INT2's 39.3 mV and 4.9 mV.

**Cause.** The change adds three cycles but keeps the start: outputs at vdd, the CMFB control
node near 0 V, about 1.5 V of error on Cc. The first cycles are spent in large-signal recovery
(the outputs come down by 0.15 to 0.25 V a cycle, each P2 recharge of Cr pulls vcmfb_ref down to
0.3 to 0.4 V), so the residual at the release still depends on how many cycles the bias start-up
and the synchroniser leave, and on the refresh ratio, which a heavier CMFB gate load worsens.

**Not kept.** The common-mode preset while the phases are gated (hiplet_cmpre,
doc/notes/int-cm-wake-from-vdd.md) removes the large-signal start itself and needs no change to
the sequencer, its synchroniser or its flow.
