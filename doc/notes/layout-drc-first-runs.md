# hiplet_int1 and hiplet_bootsw: rules that the first drawings broke

`signoff run signoff/hiplet_int1.toml --only drc,lvs,pex`, 2026-12-23, while drawing. Each was
fixed in layout/hiplet_int1.py and the checks rerun to zero.

- nwell.2a (KLayout and Magic), hvi.5 (Magic): two n-wells 1.1 um apart; a well was drawn to the
  end of the gap after its last island. Fix: a well ends at its last island (plus 0.4 um).
- via.5a (KLayout), via.5a - via.4a (Magic): metal1 strips 0.26 um wide left 0.055 um beside a
  via, where two adjacent sides need 0.085 um. Fix: strips 0.32 um wide.
- m3.6 / met3.6: a metal3 track with one stub (a series node contacted for nothing) was under
  0.24 um2. Fix: series nodes inside an island are not contacted; every track at least 0.65 um.
- via3.1_a/b (KLayout), MiM cap contact width (Magic): via3 centres off the 5 nm grid gave
  0.195 or 0.205 um cuts. Fix: every square's centre is snapped before its sides.
- LU.3 (Magic): PMOS diffusion more than 15 um from an n-tap in the 110 um mirror row. Fix: a
  contacted tap strip under every row of hiplet_int1.
- nsdm.1 / psdm.1: the tap strip's implant 0.18 um from the end taps' implant. Fix: the end taps
  reach down into the strip.
- via2.4_a (KLayout), via2.4a (Magic): the metal2 stub under a MIM tab's via2 stopped 0.015 um
  above the via. Fix: the stub runs 0.1 um past it.
- poly.9 (Magic), psdm.1 (KLayout), met2.5 - met2.4 (Magic), after the res_high_po were added
  at the end of the NMOS switch row: the resistor lay 0.43 um above the row's tap strip (0.48 um
  needed) with its implant 0.2 um from the strip's, and its head vias had stubs that ended at
  the via's centre. Fix: the resistor 0.4 um higher; the stubs run past the head vias.
