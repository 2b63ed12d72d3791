# noise bench: no figure on the extracted first integrator

**Seen.** `signoff sim signoff/hiplet.toml noise` (2026-12-23, after hiplet_int1 got its layout
key): every run's post script exited with "device x1.x0 is neither an OTA device nor a switch
of hiplet_int1", so ota1_noise_thermal and ota1_noise_flicker printed no figure.

**Cause.** benches/noise_post.py split the .noise result by device and knew OTA1's devices
by their schematic names (x1.xmp1, x1.xmkp1, ...). The extraction of a drawn cell renumbers
its devices (X0, X1, ...).

**Fix.** The post script now reads the netlist that the run simulated (run.sp and the files
it includes from its own folder) and counts a generator as OTA1's when its device in
hiplet_int1 is a transistor of channel length 0.5 um or more (every OTA device is; every
switch is 0.15 to 0.35 um). On the schematic run of the previous landing it gives the same
figures as the name rule (28.762 and 27.402 uV at tt/85 C/1.62 V); on the extracted cell it
prints figures (tests/test_noise_post.py: extracted names, a long switch, a missing netlist).
