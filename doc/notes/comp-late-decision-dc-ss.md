# comp: a decision at the very end of P1 made the dc bench's bits and the comparator's y disagree

**Seen.** `.ci/run` on a fresh clone of commit 4cc25fa (2026-12-25; the bootstrapped phases with a
keeper on their boot capacitor's bottom plate, taken out since): the dc bench at ss gave no
figure for ones_density, model_agreement and model_state, because model/dc_post.py refused the
run: "the comparator's y at the counted cycles is not the bits read from bs". In one of the 192
counted cycles (cycle 67, P1 from 83.520 to 83.996 us) the comparator's y fell from 1 to 0 at
83.988 us, 468 ns after p1 rose and 8 ns before p1 fell; u2 was +0.19 mV 2 ns before P1's end.
The bench samples bs at valid + (k + 1/2) T (here 83.9877 us, 3.3 ns after the clock's falling
edge and 8 ns before p1 falls at ss) and read 1; the post script reads y in mid-P2 and read 0.
The loop itself was consistent: the DAC in that P2 and bs through that clk low both carried 0.
The same sources without the keeper (the work tree's `signoff run` of the same day) gave every
dc figure at ss (ones_density 0.755, model_state within 0.446 mV over the three corners).

**Cause.** The StrongARM stayed undecided for nearly all of P1: its input at the evaluation was
within microvolts of zero (noise-free simulation; the comp bench's 1 mV decides in 8.2 ns at ss,
and a decision time grows only with the logarithm of the input). A change elsewhere in the macro
moves the bitstream's trajectory and so where such an input falls; here the keeper did.

**Not fixed in this step.** The check is right to refuse: a decision that lands after the
clock's falling edge can reach a user who samples bs there (the decimator samples bs on that
edge) one bit different from the one the loop used. Neither the bench's sampling instant nor the
check is changed. The keeper was taken out for its own reasons (doc/notes/pd-false-operating-
point-outputs.md), and the run of the sources without it is the one that the README names. A
comparator that cannot hang through P1 (for example a decision window that ends before the
clock's falling edge, with y forced to a defined value there) is left for a later step; until
then a dc run can meet the same refusal on any change that moves the bitstream.
