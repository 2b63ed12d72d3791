# vcmo and vcmi sagged under their switched-capacitor loads

Seen: the first whole-modulator run (`signoff sim signoff/hiplet.toml dc --corner tt`,
2026-12-23, schematic) converted (ones density 0.755 at +0.5 FS), but vcmo sat at 0.66 to
0.68 V instead of the bias bench's 0.749 V, and vcmi dipped to 0.07 V when the integrators
left reset and then sat at 0.245 V instead of 0.272 V. The first integrator's output common
mode followed vcmo down to 0.678 V, so its positive side swung to 0.446 V, close to the
0.35 V bottom of the output range. The wake bench read a 42 mV common-mode error at the
first valid, against the 30 mV row.

Cause: vcmo was a current into a resistor and a diode and vcmi a resistor tap of it, with
0.3 to 0.7 Mohm of source impedance. Each bootstrapped CMFB refresh switch at vcmo draws
about 50 fC from it every cycle (the boot capacitor's bottom plate and the switch gate are
charged from its input), so four of them take about 0.2 uA: 50 to 80 mV of sag. The 2 pF
decoupling capacitors only smooth the pulses; they cannot carry a DC current.

Fix: both references are copied by unity-gain five-transistor OTAs in hiplet_bias (NMOS pair
for vcmo, PMOS pair for vcmi, 1 uA of tail each, the 2 pF decoupling capacitor as the
dominant pole). The bias block's current rises by 2 uA.
