# int: PMOS mirror ratios set by W alone came out at half

**Seen** (ad-hoc operating point of hiplet_int1_core, tt, 1.8 V, 27 C): the tail, drawn as one
pfet_01v8 W = 32 L = 2 against a W = 2 L = 2 reference diode at 0.47 uA, carried 4.1 uA instead
of 7.4 uA; the top sources (W = 20) carried 2.6 uA instead of 4.6 uA. The block drew 10 uA instead
of 17 uA and the pair's gm was 35 uS.

**Cause**: the kit's pfet_01v8 model is binned in W; W = 2 and W = 20/32 fall in different bins
with different threshold voltages, so a W ratio is not a current ratio.

**Fix**: every PMOS current source of both integrators is built from repeated instances of the
reference unit (W = 2, L = 2): 19 units for INT1's tail, 12 per top source; 4 and 4 in INT2.
The NMOS sinks are repeated W = 2 L = 2 units of the vcmfb_ref replica, as the port contract
asks. After the change the tail carried 8.8 uA and the output common mode sat 2 mV from vcmo.
