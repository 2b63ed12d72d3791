# hiplet_clkgen: the 3 uA budget cannot hold 200 fF on all eight outputs

**Seen.** Clock-generator bench (`benches/clkgen.sp`, 200 fF on each of p1, p1_b, p1e, p1e_b,
p2, p2_b, p2e, p2e_b) at tt, 1.8 V, 27 C: i_clkgen_ua = 4.03 uA running, against a budget of
3 uA that counts the loads' CV f.

**Cause.** Each output makes one full swing up and one down per clock cycle, so the loads alone
draw 8 x 200 fF x 1.8 V x 1.024 MHz = 2.95 uA at tt, leaving 50 nA for the gates, delay
cells and drivers. The block's own part (i_clkgen_core_ua, the run's average less that load
term) is 1.08 uA: mostly the output drivers' gate and drain capacitance and their taper
stages, sized for edges under 3 ns into 200 fF at ss/-40 C/1.62 V (2.1 ns there).

**Not fixed in the block.** The budget and the 200 fF per output of the contract cannot both
hold. Either the real phase loads of INT1, INT2, the bootstrapped switches and the comparator
are summed (they are likely well under 200 fF on most outputs, and the bench then loads each
output with its real value), or the budget becomes 3 uA plus the loads' CV f. The bench prints
both figures.
