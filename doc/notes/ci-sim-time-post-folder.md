# CI: the simulation-time sum stopped on the dc bench's post script

**Seen.** `.ci/run` on a fresh clone of commit 4fb15ba (2026-12-24): both `signoff run`s ended
(signoff/hiplet.toml SIGNOFF OPEN, the two noise rows missed after three recorded attempts;
signoff/hiplet_int1.toml SIGNOFF PASS), then `python3 flow/sim_time.py build/signoff` printed
"ERROR: build/signoff/hiplet/spec/dc/ff/model: started (header.spice) but no log was written"
and CI exited 1 (1845 s).

**Cause.** flow/sim_time.py took every folder holding a header.spice for a command bench's run.
The dc bench's post script (model/dc_post.py) writes its block characterisations, with their own
header.spice, into a folder `model/` inside the dc run's folder; no command.log is written there,
since it is not a command bench's run.

**Fix.** A folder inside another run's folder belongs to that run (its time ends before the
run's post.log); sim_time.py skips it. Test: tests/test_sim_time.py
(test_folder_inside_a_run_is_part_of_that_run). The same CI run's folders then summed to
13,651 s (3.79 h; doc/notes/ci-sim-time-over-aim.md).
