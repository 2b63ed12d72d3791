# model: a full-scale step made by swapping the references did not integrate

**Seen.** The first step characterisation of INT1 (static P2, the DC laws of
benches/int_ac.inc, VREFP and VREFN swapped from 1.35/0.45 V to 0.45/1.35 V at 100 ns) at tt,
2026-12-24: u1 stepped by 0.343 V in place of 0.45 V and was still creeping at 900 ns.

**Cause.** The bottom-plate switches are sized for their own reference: the PMOS that passes
VREFP does not conduct at 0.45 V, and the NMOS that passes VREFN conducts weakly at 1.35 V, so
the bottom plates did not follow the swapped references.

**Fix.** The step swaps the DAC selects instead (dp falls at 50 ns, dn rises 2 ns later): each
bottom plate moves to the other reference through the switch made for it, which is the y = +1
to y = -1 change of conversion, 2 FS (1.8 V differential). u1 then steps by 0.4493 V at tt
(a1 = 0.2497 with the finite gain taken out) and settles within 0.05 % in 276 ns.
