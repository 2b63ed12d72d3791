# int: OTA1's in-band noise is two to three times the plan's budget

**Seen** (`signoff sim signoff/hiplet.toml noise --corner tt`, schematic, 2026-12-23): the
estimate from .noise (both phases, sampled-noise expression, benches/noise.sp) gives 21.0 uV
thermal at 85 C (16.0 uV at -40 C) and 27.4 uV flicker in band, against about 8 uV and 12 uV.
Before the changes of int-settle-real-bias.md and int-kick-resistor.md (ad-hoc, tt, 27 C):
about 21 uV thermal (Cp/Cs 0.57 with the kick capacitors) and 30 uV flicker.

**Cause**: the NMOS folding sinks. Per side they carry half the tail plus a top source (13 uA
at tt) as W = 2, L = 2 units near weak inversion, the unit that the vcmfb_ref replica of
hiplet_bias fixes, so their gm is about twice the input pair's: they give about 70 % of the
thermal and 85 % of the flicker noise (per-device split of the same runs); the top sources
most of the rest, the pair about 10 %. The sampled thermal noise of such a stage goes as
kT NF beta / C_L and does not fall with more current; the flicker falls only as 1/I.

**Fix so far**: the kick capacitors removed (Cp/Cs from 0.57 to about 0.16: thermal -10 %), the
tail and sources enlarged (flicker -8 %). Open: meeting the budget needs sinks with a lower
gm/I (longer, narrower units in strong inversion with a raised folding node, and the same unit
as the replica in hiplet_bias), or a larger load capacitance with the current to settle it.
