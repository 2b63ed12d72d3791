# bench: a summing node missing from the settle deck still gave a figure

**Seen** (tests/test_settle_measure.py, a known-waveform deck without the s1n source,
2026-12-23): the settle measurement printed vsum_min_v = 8.5e-14 V and t_settle_ns as usual.

**Cause**: ngspice makes a new, dangling node (0 V) of any name that matches no net, so
v(s1n) read 0 V with no error. The same happens to a bench that names a net of an extracted
cell that is not there.

**Fix**: the measurement (benches/measure_settle.inc) first checks that both summing nodes
rest between 0.1 and 0.5 V in the P1 before the step and prints ERROR and no figure otherwise;
the gain measurement checks INT1's output common mode against vcmo, the AC decks their
operating points (supply current over bias current, output common mode). A first form of the
check averaged over the whole cycle before the step, where the P2 kick pulled the mean to
0.097 V at ss/-40 C/1.62 V with input common mode 0.95 V, and rejected a good run; it now
averages over P1 only.
