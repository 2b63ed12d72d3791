# Bench figures printed from failed measures

Seen: a shortened (8 us) copy of the dc deck, in which valid never rose, still printed
`ones_density = 0`; the first wake bench printed no t_valid_us because ngspice has no
two-argument `max` ("no such function as max,").

Cause: a failed ngspice `meas` leaves its vector undefined (or, on reuse, at its old value),
and the control script went on into the branch that counts bits. ngspice's `max` is not a
function of two scalars.

Fix: every measure in the dc, dcneg, wake and pd decks is first set to an impossible value
(-1, or +1 for a current that must be negative) and each figure is printed only when its
measures moved from it; otherwise the deck prints an ERROR line and no figure, so the row
fails as not measured. Worst-of values use `vecmax` over a vector, or an `if`.
