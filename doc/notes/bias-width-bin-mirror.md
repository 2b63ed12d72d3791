# hiplet_bias: output mirrors built as wider devices missed their ratio

**Seen.** First cut of `blocks/hiplet_bias.spice`, operating point at tt (27 C, 1.8 V), plain
ngspice with the tt model set: the core unit (pfet_01v8 W = 4 um, L = 4 um) carried about
0.2 uA, but the ib1 output, one pfet_01v8 W = 16 um, L = 4 um meant as 4 units, delivered
0.637 uA, 2.8 units instead of 4.

**Cause.** The kit's pfet_01v8 model is binned by width: W = 16 um falls in another bin than
W = 4 um, with another threshold. The mirror runs in weak inversion (about 0.25 uA in W/L = 1),
where a few mV of threshold difference change the current by tens of percent.

**Fix.** Every ratioed copy is made of repeated identical unit instances (ib1, ib2 and vcmfb_ref:
four W = 4, L = 4 units each; the K = 4 core device: four NMOS units). After the change ib1 was
3.75 units (0.807 uA for a 0.215 uA unit); the rest is channel-length modulation, and Rs was
then set for 1.04 uA at tt.
