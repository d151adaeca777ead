mosnib sampler_codes: sampling network with the drivers at each sample's ideal code
.param wide=1 vpp=1.6 fin=242.1875k
.include benches/sampler_codes_common.sp
.end
