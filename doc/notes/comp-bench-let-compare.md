# comparator bench: ngspice `let` with `>` and a parameter in `.control`

**Seen.** The first comparator bench (ad-hoc run at tt) printed `ok_1mv =` and `ok_large =`
empty, and every `when v(y)=0.9*vdd` measure failed ("RHS vdd invalid").

**Cause.** In an ngspice `.control` block `>` and `<` are output redirections, not
comparisons; and `.param vdd` (set by signoff) is not a vector there.

**Fix.** Comparisons written as `gt`/`lt`; the supply read from the run
(`meas tran vd find v(vdd) at=5n`) and thresholds passed as `$&th_hi`. Every measure that may
fail is preset with `let` to a value that reads as a failure (the old-value trap), e.g.
`t_decide_ns` becomes 1000 when a decision is wrong.
