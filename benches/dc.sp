Hiplet whole modulator: DC input at +0.5 FS, transistors, sequencer co-simulated
.param xin=0.5
.include $ROOT/benches/modulator_dc.inc
.end
