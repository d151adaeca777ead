mosnib model_tone_narrow: held top-plate voltage at the first trial, 0.8 Vpp range, 16 samples of a tone at 7/16 of the sample rate
.param wide=0 vpp=0.8
.include benches/model_tone_common.sp
.end
