Hiplet design review table
==========================

Each finding of the plan's design review (R1 to R9), of the review of the first cut (R10 to
R14 and its lesser points), of the second review of the plan (C1 to C3) and of the review of the
drawn first integrator (R15 to R20) and of the review of the model, the logic and the datasheet
(R21 to R24, L13), with its failing
case, its severity, the fix (or the reason for none), and the test or run of this project
that covers it, with its state. "Runs in CI" means the bench is a row of
``signoff run signoff/hiplet.toml`` (or ``signoff/hiplet_int1.toml``) at the corners the row
names; whether it is met there is in ``signoff/pending`` and the README's results table,
which name the run. Figures below come from the run the README's results table names unless
the entry names another.

Severity: high (a limit of the specification fails or the macro does not work), medium (a
figure loses its margin or a check cannot see a failure), low (a watch item).

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 30 37

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its state
   * - R1
     - INT1 settling with the P2 kick and the slew charge: x = -FS, y = +1, 485 to 700 ns
       against 450 ns
     - high
     - OTA1 sized from the slew charge (tail, folding branches, gm)
     - settle bench (row settle_int1), largest step, kick excursion (kick_mv) read on its
       waveform; the step starts from u1 at the top of its conversion range (0.56 V). Runs in CI
       on the extracted hiplet_int1 at every corner, both supply and both temperature ends;
       figure in the README's results table.
   * - R2
     - reset pinned the outputs on VCMO with the CM loop open; OTA inputs floated
     - high
     - reset = differential short plus OTA inputs tied to vcmi, CMFB running from clk_en
     - wake bench (rows cm_at_valid, cm_at_valid_mismatch) at every corner. Runs in CI; figure in the README's results table.
   * - R3
     - power-down: decimator and clocked logic broke the budget
     - high
     - clk AND en as the clock generator's first gate; decimator on its own supply vdd_dec (rtl/hiplet_sinc3.sv, a separate block in the flow)
     - pd bench (row i_powerdown) with the sequencer's library leakage (benches/pd_leakage.py,
       tests/test_pd_leakage.py); the bench starts from the power-down operating point and prints
       no figure unless its average has settled (doc/notes/pd-current-ss.md). Runs in CI; figure in the README's results table. The decimator's library leakage on vdd_dec, 12.3 uA at ff_100C_1v95 (worst state of each cell, the flow bench's sinc3_leakage_na; the same in the CI run the README names, doc/notes/flow-figures.md), is a line of doc/datasheet.md. The pd bench counts the sequencer's Yosys netlist (23 cells), not the routed one (33 cells, about 0.39 uA in place of 0.281 uA; L12).
   * - R4
     - no power-on reset and no bias-good signal
     - high
     - bias_ok from hiplet_bias; the sequencer's reset is en AND bias_ok
     - wake bench's supply-ramp wake (rows t_valid, cm_at_valid); startup bench (row
       bias_startup). On the wake bench's 20 us ramp bias_ok follows the supply to about 0.7 V
       before it falls and rises for good (seen on a plot of one run at tt; valid stays low; no
       row reads it; doc/notes/bias-ok-follows-fast-ramp.md, open). Runs in CI; figure in the README's results table. The logic bench
       (row logic_bench, benches/logic/tb_seq.sv) checks the sequencer against a reference
       model every half cycle through a supply-ramp start with unknown inputs, short en pulses,
       bias_ok falling while converting, and random wakes; the planted fault
       seq_reset_without_bias_ok (reset from en alone) fails it (2002 failures, run on a patched
       copy 2026-12-24). Runs in CI: met, and the fault caught there (the README's results table).
   * - R5
     - INT2's DAC capacitor pumped common-mode charge
     - medium
     - Cd2 split into pre-set halves; Cs2 bottom plates shorted in P2
     - gain and stab benches in both phases; u2cm_v printed by the dc bench. Runs in CI; figure in the README's results table (INT2's input common mode is not printed).
   * - R6
     - INT2's holding-phase loop was not checked
     - high
     - the stability rows take the worse of both phases
     - stab bench (rows pm_dm2, pm_cm2). Runs in CI; figure in the README's results table.
   * - R7
     - quantisation noise budgeted 5 to 25 times too low
     - medium
     - plan restated (ideal-loop SQNR about 84.5 dB; expected peak SNDR 80 to 81 dB)
     - model bench (model/bench.py, rows sndr_peak, sndr_peak_stretch; its noise terms from
       the noise bench's .noise method, benches/noise_post.py's functions). Runs in CI.
       ``signoff sim signoff/hiplet.toml model --corner ss --at vdd=1.62 --at temp=85
       --samples 2`` (2026-12-24, INT1 extracted): 79.1 to 79.4 dB. In the CI runs of commits
       2feace0 and c346e98 (the README names the second), all 24 points: 78.72 to 80.40 dB, worst ff/85 C/1.62 V sample 1
       (78 met with 0.72 dB, 84 missed); its budget at -4 dBFS: ideal loop 84.7 dB, with kT/C
       alone 82.8 dB, OTA1 thermal alone 81.0 dB, OTA1 flicker alone 81.9 dB.
   * - R8
     - VCMI's two bounds contradicted each other
     - medium
     - rule restated: the summing node stays above -0.2 V at 85 C for the real kick
     - settle bench's summing-node minimum, project row vsum_min. Project row vsum_min (at least -0.2 V, both supply and both temperature ends at every corner); the kick capacitors were replaced by 20 kohm res_high_po in series with Cs1's bottom plates (doc/notes); runs in CI; figure in the README's results table; crossings: worst -0.101 V at ss/-40 C/1.98 V.
   * - R9
     - switches at the outputs dead at slow-cold
     - high
     - every switch at the outputs or VCMO bootstrapped (hiplet_bootsw)
     - switch bench (project row bootsw_ron) and every whole-modulator row at ss.
       Project row bootsw_ron, on the extracted hiplet_bootsw in signoff/hiplet_int1.toml and signoff/hiplet.toml; runs in CI; figure in the README's results table.
       The plan's rule that the switch keep its device voltages within vdd: project row
       bootsw_stress (while on, signoff/hiplet.toml, extracted; the cascode Mgc in an
       isolated p-well, doc/notes); runs in CI; figure in the README's results table.
   * - R10
     - block benches biased from ideal sources: settle at ss/-40 C/1.62 V 444 ns with the
       real bias against 350 ns with the bench's 1 uA
     - high
     - settle, gain, stab, noise, offset, clkgen and the other block benches take their
       bias from hiplet_bias; OTA1 resized for the slow cold current
     - settle_int1, ota_gain and the stability rows with the real bias. Runs in CI on
       the extracted hiplet_int1 at the corners of their rows; figures in the README's results table.
   * - R11
     - the reset short loses its boost in a long power-down; u1 and u2 start railed
     - high
     - hiplet_rstsw: a PMOS short on rst_b with no stored boost (outputs near vdd in
       power-down) and two bootstrapped shorts, one in each phase, refreshed every phase
     - sleep bench (project rows sleep_u_release, sleep_first_bits, at every corner and with
       3 mismatch samples). Runs in CI on the extracted hiplet_int1; figures in the README's
       results table.
   * - R12
     - AC benches reached inside the integrator; an extracted cell has no core
     - high
     - loop-break pins on hiplet_int1/hiplet_int2 (joined in hiplet_top); benches hold the
       cells by their pins; the two inner nets the stab bench sets are labelled in the
       drawn cell
     - gain, stab and settle on the extracted hiplet_int1 (by its pins). Runs in CI;
       figures in the README's results table.
   * - R13
     - OTA noise budget too low (kick limiter and sink/source noise factor)
     - medium
     - noise bench of INT1 (.noise in both phases with the sampled-noise expression); kick
       capacitors replaced by resistors; a low-noise resize (long sinks, raised cascode
       gates, longer PMOS units, wider pair) was drawn and tried, and reverted: it broke the
       common mode at valid (doc/notes/int-low-noise-resize.md)
     - noise bench (project rows ota1_noise_thermal, ota1_noise_flicker; the split by device
       length reads the extracted cell). Runs in CI on the extracted hiplet_int1: missed after
       three recorded attempts (signoff sim, 2026-12-23: worst 26.4 uV thermal, 28.3 uV
       flicker against 8 and 12 uV; doc/notes/int-noise-over-budget.md); in signoff/pending.
       The CI run the README names: 19.80 uV thermal, 28.27 uV flicker. The model takes its OTA1
       noise terms from the same .noise method at each of its points (model/characterise.py
       runs the noise bench's analyses and benches/noise_post.py's arithmetic): 19.9 uV thermal
       and 25.7 uV flicker at its worst point in the CI run the README names, ff/85 C/1.98 V
       sample 2.
   * - R14
     - the model agreement row has no path to its parameters
     - medium
     - the dc bench's post script (model/dc_post.py) runs the model bench's block
       characterisations (model/characterise.py) at the run's corner through the run's own
       header and netlist, and the model from the transistors' state at int_rst release
     - dc bench (row model_agreement). Runs in CI: the CI run the README names gives
       model_error 0.0052 at tt and ff and 0 at ss (one count of 192; limit 0.02)
   * - C1
     - on a slow supply ramp, valid could rise before the OTAs have headroom
     - high
     - bias_ok needs a replica of OTA1's input stage with its full tail current
     - startup bench's 1 ms ramp (project row bias_ok_not_early). Runs in CI; figure in the README's results table.
   * - C2
     - the bias start-up figure passed when the bias never started
     - high
     - the startup bench takes its final value from a separately solved started operating
       point and prints no t_bias_us unless the run ends there with bias_ok high
     - row bias_startup, and the planted fault bias_startup_swapped (start-up device with
       gate and drain swapped). Runs in CI; the fault bias_startup_swapped is run by signoff's faults check; in an ad-hoc run of the patched copy (startup bench at tt) the bias never started and no t_bias_us was printed.
   * - C3
     - the input common-mode range was never simulated at its ends
     - medium
     - settle bench at input common modes 0.85, 0.90 and 0.95 V
     - row settle_int1 (the worst of the three). Runs in CI; figure in the README's results table.
   * - L1
     - comparator offset 10 to 20 mV sigma makes comp_1mv meaningless under mismatch
     - low
     - comp_1mv is run without mismatch (its about text says so); the offset is its own row
     - comp_offset bench (project row comp_offset_sigma, 8 samples). comp_offset_sigma met after the input pair went to L 0.35 um (15.9 mV sigma at tt, signoff sim, 2026-12-23; doc/notes/comp-offset-above-estimate.md); runs in CI; figure in the README's results table.
   * - L2
     - the off NMOS switches on the summing nodes see Vgs up to 0.2 V during the kick
     - low
     - the kick is bounded by the summing-node row (the same -0.2 V rule)
     - settle bench's vsum_min row. Runs in CI; figure in the README's results table.
   * - L3
     - the settle step starts from u1 = 0 while u1 spans -0.35 to +0.56 V in conversion
     - low
     - the settle step starts from u1 at the top of its conversion range (about 0.56 V)
     - settle bench. Runs in CI; figure in the README's results table.
   * - L4
     - vcmi at int_rst release (20 mV low at tt) is measured nowhere
     - low
     - the wake bench prints vcmi_rel_mv, the worst over its three wakes of vcmi's distance
       from its settled value when int_rst falls; no row (the plan gives it no limit)
     - wake bench, figure vcmi_rel_mv (tests/test_wake_measure.py). CI run on b64e007, 2026-12-23:
       24.2 mV at tt, 16.8 mV at ss (from the first wake, below the settled value); printed in CI.
       Since c346e98 the settled value is vcmi's mean 1 to 3 cycles after valid (it was 10 to
       20 us later; vcmi still creeps by about 1 mV after valid). In the CI run the README names
       (the wake converting +0.5 FS DC): 2.54 mV at tt, 3.59 mV at ss, 0.42 mV at ff.
   * - L5
     - the clock generator's early-phase margin at the supply and temperature ends is 0.02 to
       0.07 ns; its rows ran at the three corners only
     - medium
     - the clock generator's delay cells get a current-starved path from hiplet_bias (ibc)
       beside the long NMOS, so that the delays move less with supply and temperature
     - clkgen rows at the supply and temperature ends. Runs in CI at the three corners and the supply and temperature ends; before CI, signoff sim at tt, ss, ff x 1.62/1.98 V x -40/85 C gave early 2.49 to 4.66 ns and gap 7.02 to 13.37 ns (doc/notes/clkgen-early-margin-ends.md); crossings all met (doc/results/crossings.md).
   * - R15
     - after a long power-down the common mode at valid misses 30 mV (sleep bench at ss: INT1's
       output common mode 205 mV above vcmo when int_rst falls, 35.4 mV off at valid, 51.5 mV
       in sample 1), because the OTAs are biased while the phases that run the CMFB are gated
     - high
     - a common-mode preset (blocks/hiplet_cmpre.spice, one for each integrator): from en's rise
       until clk_en each output reaches its CMFB control node through a limiter fed by a copy of
       the bias current, so Cc starts from about vcmo - vcmfb_ref instead of outputs at vdd and
       nothing moves before the bias runs (doc/notes/int-cm-wake-from-vdd.md). Tried and not
       kept: the phases from bias_ok (doc/notes/seq-phases-from-bias-ok.md); the preset as a
       direct tie, which took vcmi and the summing nodes to -0.7 V for 0.2 us
       (doc/notes/cmpre-direct-tie-below-ground.md). t_valid is not lengthened
     - the sleep bench prints cm_err_mv as the wake bench defines it (the lines shared in
       benches/measure_cm.inc, tested in tests/test_sleep_measure.py) and v_min, the lowest of
       vcmi and the summing nodes; rows sleep_cm_at_valid (every corner),
       sleep_cm_at_valid_mismatch (3 samples at tt) and sleep_v_min (at least -0.2 V, every
       corner). Runs in CI: sleep cm_err_mv 7.67 to 13.25 mV over tt, ss and ff (worst ff) and 10.30 to 12.88 mV with the three samples at tt; sleep_v_min -0.0247 V (ff) against -0.2 V; the wake bench (converting +0.5 FS DC) cm_at_valid 6.75 to 16.66 mV, 11.59 to 13.43 mV with its samples at tt and 8.02 to 9.15 mV at ss, t_valid 17.08 us at ss.
   * - R16
     - the Cs1/Ci1 array is not common-centroid (Cs1p in row A only, Cs1n in row B only; no
       dummy row above or below)
     - medium
     - open: to be repaired in the step after the model (each row a half of Cs1p and Cs1n,
       one centroid, dummies around)
     - none yet for the centroid; int1_ratio (3 samples) and LVS run in CI on the present array
   * - R17
     - the clock generator's rows are judged on 200 fF per phase, not the loads the macro
       presents (extracted INT1 alone: about 182 fF on p1, 38 fF on p1e and p2e)
     - medium
     - open: to be repaired in the step after the model (each phase loaded with its real next
       stages, or the timing read from a whole-modulator run)
     - none yet: the clkgen rows run in CI on the bench's 200 fF loads
   * - R18
     - held_low can hardly fail: the wake bench samples bs and valid at five instants, none in
       the second burst's en-low stretch or the supply ramp
     - medium
     - open: to be repaired in the step after the model (the largest of v(bs) and v(valid) over
       every en-low window, with a test that pulses bs inside a window)
     - none yet: row held_low runs in CI with the five-instant measure (since c346e98 the deck
       hands the instants to benches/measure_wake.inc: cycles 1 to 3 and two cycles of the
       second burst's gap, as before)
   * - R19
     - vcmo dips about 60 mV at each phase edge (0.691 V minimum, 0.737 V mean at tt with the
       sleep bench's tolerances), hidden by the dc bench's xtrtol 7 and 50 ns step
     - medium
     - open: to be repaired in the step after the model (a stiffer vcmo or boosted clock for the
       constant-level switches; the common mode judged against vcmo's settled value too)
     - none yet: no bench prints vcmo's minimum or cycle mean
   * - R20
     - the 78 dB row has about half a dB of margin with the measured OTA1 noise
     - high
     - open. A project row sndr_peak_margin holds the model's peak SNDR to 80 dB at the locked
       row's points, and i_active_margin the current to 47.5 uA at tt. The fourth noise attempt,
       OTA1's sinks degenerated in res_high_po with the current moved from INT2 (13 uV thermal
       and 13 uV flicker, about 81 dB in the model, 46.6 uA), is recorded on a branch and not
       taken: it misses the locked cm_at_valid_mismatch (37.7 mV) and the model's
       characterisation finds no operating point on it (doc/notes/int-ota1-degenerated-rebuild.md)
     - model bench (rows sndr_peak, sndr_peak_margin, sndr_peak_stretch) at the worst corner with
       3 samples; dc bench (i_active_margin); noise bench. Runs in CI: sndr_peak 78.86 dB at ff/85 C/1.98 V sample 2 (24 points 78.86 to 80.25 dB); sndr_peak_margin missed at 14 of its 24 points and i_active_margin missed (47.55 uA on the dc bench; 48.47 uA on the active bench, row i_active_drawn), both in signoff/pending; the noise rows missed (19.80 uV thermal at ff/85 C/1.98 V, 28.27 uV flicker at ss/85 C/1.62 V).
   * - L6
     - one-sided couplings onto INT1's summing nodes in the extraction (p2_b to sp 6.6 fF with
       nothing matching on sn, crpc to sn 14.7 fF, outp to sn 12.5 fF against outn to sp 6.6 fF)
     - low
     - open: to be balanced with the common-centroid array of R16 in the step after the model
     - none yet; the offset and noise rows run on the present extraction in CI
   * - L7
     - the switch bench's refp PMOS is W 8 / L 0.25 um while INT1's are W 6 / L 0.15 um
     - low
     - open: the bench to take INT1's size in the step after the model
     - none yet
   * - L8
     - the gain figure takes the chord from +0.45 to -0.225 V, short of the +0.56 V end of
       conversion and the 0.70 V peak at -3 dBFS
     - low
     - the model's characterisation (model/characterise.py) takes each OTA's virtual-ground
       error at 13 output levels from -1.1 to +1.1 V differential and the model uses that table
       (gain against output level, and the output range where the incremental gain stays at or
       above 100)
     - model bench (rows sndr_peak, model_a1) and the dc bench's model_error. Runs in CI;
       figures in the README's results table. The gain row itself keeps its chord.
   * - L9
     - the CI run sums about 11,000 single-thread seconds of simulation, 75 to 95 minutes on a
       2-core machine
     - medium
     - CI prints the summed single-thread time of every run (flow/sim_time.py, tested); the
       settle, gain, sleep and offset benches were made faster within stated tolerances
       (doc/notes/bench-ci-time.md); the wake bench runs event to event, each next event 2 to
       3 cycles after the last valid (doc/notes/bench-wake-runtime.md); the switch rows are
       judged once; ``signoff run`` leaves one core over where there are more than two
     - .ci/run prints the sum: 9,318 s = 2.59 h in the CI run of commit
       c346e98 (1469 s), against 13,490 s = 3.75 h in the run of 2feace0
       (doc/notes/ci-sim-time-over-aim.md). How long a 2-core machine takes was not run. In the step
       after the model (aim now 1.5 h at the README's speed, dcneg at tt about 350 s): dc and
       dcneg stop one cycle past the last counted cycle, the offset bench's maximum step is 20
       ns, the model's comparator search is shorter; the settle and gain pre-conditioning and the
       whole-modulator tolerances were tried and not kept (doc/notes/bench-ci-time.md, third
       step). CI printed 15,828 s = 4.40 h on commit 9957a71 with dcneg at tt 697 s that day (14,044 s with dcneg 627 s on c5248c1, 10,113 s with 408 s on 902d4fa): the CMFB's bootstrapped phases cost about 22 % (dcneg at tt 615 s against 502 s on the sources before them, an idle machine the same day) and the wake bench's three samples at ss and converting input about 1,900 s; over the 1.5 h aim (not met). The CI run the README names (commit 3e1ef2d): 18,518 s = 5.14 h, dcneg at tt 677 s, the active bench 2,765 s. How long a 2-core machine takes was not run.
   * - L10
     - the README said the whole-modulator runs hold hiplet_bootsw extracted, but only the
       copies inside the flat extracted hiplet_int1 are; INT2 brings the schematic switch
     - low
     - the README's netlist line says so
     - README (read; no run)
   * - L11
     - benches/int_ac.inc sets DC laws on x1.xsrpo.g and x1.xsrno.g (the P1 gates of INT1's
       output-side CMFB switches); signoff flattens the names of an extracted cell in the deck's
       own text, not in the included file, so with the extracted hiplet_int1 these laws reach a
       new dangling node and the switches' gates sit at 1.73 V instead of 2.28 V at tt (found while
       the model reused the fixture, doc/notes/bench-int-ac-inner-net-extracted.md)
     - medium
     - the stab and noise decks as signoff writes them reach the flat names; the model's
       characterisation renames its laws to them where INT1 is extracted (model/characterise.py)
     - tests/test_characterise.py (both netlists); the model bench in CI, every point
   * - L12
     - the pd bench adds the library leakage of the Yosys netlist of the sequencer (23 cells);
       the routed sequencer holds 33 (port and clock-tree buffers)
     - low
     - open: the routed count gives about 0.39 uA at ff/85 C/1.98 V against 0.281 uA (still
       under the 1 uA row); the pd bench was not changed (doc/notes/flow-figures.md)
     - the flow bench's run of 2026-12-24 (not a row)
   * - R21
     - peak SNDR is measured from 78 Hz, not 20 Hz (2^16 samples, the window's DC lobe of 4
       bins); the same parameters at 2^18 samples read 0.4 to 0.85 dB lower
     - high
     - the model bench's record is 2^18 samples with the tone on bin 257 (1003.9 Hz), so the band
       starts at 23.4 Hz; model/sndr.py refuses a record whose band cannot start within one bin
       of 20 Hz; the model's 1/f generator is scaled to 20 Hz to 4 kHz at that length
       (doc/notes/model-band-from-20hz.md)
     - tests/test_sndr.py: 1/f noise of known power in 20 Hz to 4 kHz read within 10 % (0.988 of
       it, eight records averaged), the model's own flicker generator 0.993, 2^16 and 2^17
       samples refused. sndr_peak at its 24 points in the CI run the README names: 78.86 to 80.25 dB, worst ff/85 C/1.98 V sample 2 (78.68 dB at ff/85 C/1.98 V sample 1 on 902d4fa, the first run of this measure; 78.72 dB before it, measured from 78 Hz with the old thermal referral).
   * - R22
     - OTA1's thermal noise referred as for a reset integrator ((1 + r)^2 t2 + r^2 t1)/OSR; the
       summing node is never reset, so the P1 sample enters only as a first difference
     - medium
     - benches/noise_post.py and the model's characterisation take the P2 sample alone, scaled
       by (Cs + Ct)/Cs: Cs + Ct = Ci (1/b2 - 1/b1) from the feedback factors, Cs = a1 Ci from the
       step (model) or from the netlist's MIM area (noise bench); a resistor counts as OTA1's
       unless a terminal of it is on a MIM plate (doc/notes/model-ota-noise-referral.md)
     - tests/test_noise_referral.py: a charge-level integrator with Cp/Cs = 0.4 inside the ideal
       loop agrees with the referral within 0.04 dB, the old expression is 2.5 dB away. The
       noise rows and sndr_peak rerun in CI: ota1_noise_thermal 18.44 to 19.80 uV (26.4 uV worst with the old expression), ota1_noise_flicker 22.79 to 28.27 uV (unchanged).
   * - R23
     - model_error cannot fail: the ones density over 192 cycles is set by the input, not the
       loop's parameters (the planted Ci1 fault moves it by one count)
     - medium
     - a project row model_state on the dc run (model/dc_post.py): the model's integrator
       equations stepped one cycle from the transistors' u1 and u2 at each P1 end with the
       comparator's own bit, against the transistors' at the next P1 end, worst over the 192
       counted cycles; limit 1.5 mV from what the model leaves out (switch charge 0.5 mV,
       parameters 0.6 mV, the transient's tolerance 0.35 mV). Run from the release, as the
       review asked, the model drifts by -36 mV (u1) and -884 mV (u2) by the last cycle, since
       nothing holds its state to the transistors': that run is printed as info
       (doc/notes/model-state-row.md)
     - tests/test_dc_post.py: a canned waveform from the ideal equations (tests/cases/, with its
       generator) passes, 1 % of a1 error fails (3.4 mV), a missing vector or a y that disagrees
       with bs fails. The planted fault int1_ci1_missing_unit does not fail it (0.512 mV on a
       patched copy at tt, 2026-12-24): the post script characterises the faulty netlist and the
       model agrees with it; model_a1 catches that fault (a listed miss: no [[fault]] entry, each
       would rerun a whole-modulator run at every corner). Runs in CI: model_state 0.343 to 0.483 mV over tt, ss and ff (worst ff) against 1.5 mV.
   * - L13
     - the model review's lesser points: the settling law never slews (its slew rate was the
       wrong-way kick's 42 V/us); sndr_peak_db the best of three four-draw estimates; INT2's
       a2, b2 and Cs2 typed in; the datasheet gives no decimator response; `make main` took 13.8
       minutes on a loaded machine
     - low
     - the slew rate is the chord of the step's recovery after the kick, 10 % to 40 % of the
       way (7.0 to 10.4 V/us; doc/notes/model-settling-slew.md); sndr_peak_db is the best of a
       fixed grid of -6 to -1 dBFS in 0.5 dB, each point with the same six draws
       (doc/notes/model-peak-grid.md); INT2's b2, Ci2 and its hold and integrate factors from
       its own part of the integrators' deck, a2 from its netlist's areas
       (doc/notes/model-int2-parameters.md); the decimator's response and the README's `make
       main` time are open for the next step
     - tests/test_characterise.py (a synthetic step with a known slew and a kick),
       tests/test_model_bench.py; the model bench in CI. Not done: the decimator's response in
       the datasheet
   * - R24
     - power-on cannot show a sequencer starting at random (the co-simulated flops start reset;
       bias_ok follows the supply to about 0.7 V early in a ramp)
     - high
     - open: the next step's (bias_ok qualified low at low supply; the logic bench started from
       random flop states)
     - none yet: the logic bench drives bias_ok from unknown to 0 only
   * - S1
     - CMFB control-side refresh switches stop conducting at ss with mismatch (91 mV at valid)
     - high
     - bootstrapped early phases (hiplet_bootph)
     - wake bench at ss, 3 samples (row cm_at_valid_mismatch_ss); switch bench (bootph_ron, bootph_stress)
   * - S2
     - active current 50.36 uA at tt with INT2's bootstrapped cells as drawn and the sequencer's gates
     - high
     - INT2's OTA at 2 tail, 3 top, 2 sink units
     - active bench (row i_active_drawn) at tt
   * - S3
     - the second head of each drawn res_high_po had its licon slot on the poly's end: npc
       enclosure 0.095 um (kit rule licon.15: 0.1 um), which the sign-off's DRC does not judge
     - medium
     - each slot 0.08 um inside its head's outer end (doc/notes)
     - tests/test_layout_rules.py in ``make test``: the kit's KLayout deck with its front-end
       rules on, licon.15 on hiplet_int1, hiplet_bootsw and hiplet_bootph, and its planted case
