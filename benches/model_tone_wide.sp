mosnib model_tone_wide: held top-plate voltage at the first trial, 1.6 Vpp range, 16 samples of a tone at 7/16 of the sample rate
.param wide=1 vpp=1.6
.include benches/model_tone_common.sp
.end
