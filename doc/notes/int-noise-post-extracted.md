# noise bench: no figure on the extracted first integrator

**Seen.** `signoff sim signoff/hiplet.toml noise` (2026-12-23, after hiplet_int1 got its layout
key): every run's post script exited with "device x1.x0 is neither an OTA device nor a switch
of hiplet_int1", so ota1_noise_thermal and ota1_noise_flicker printed no figure.

**Cause.** benches/noise_post.py splits the .noise result by device and knows OTA1's devices
by their schematic names (x1.xmp1, x1.xmkp1, ...). signoff's extraction of a drawn cell
renumbers its devices (X0, X1, ...), so the post script meets names it does not know and
stops, as it must rather than guess.

**Fix.** Not made in this step. The two rows stand in signoff/pending. A fix must either take
the in-band total from the output noise alone (no per-device split), or have the bench run
the noise on the schematic with a stated reason; the split by device is what the model of
the next step wants, so the choice is left to that step.
