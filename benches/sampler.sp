mosnib sampler: held top-plate voltage of the sampling network, 1.6 Vpp at 242.1875 kHz
.param wide=1 vpp=1.6 fin=242.1875k
.include benches/sampler_common.sp
.include benches/sampler_first_trial.sp

* INPUT, 100 OHM A SIDE
vinp_src inp_src 0 sin({vcmi} {vpp/4} {fin})
vinn_src inn_src 0 sin({vcmi} {-vpp/4} {fin})
rinp inp_src vinp 100
rinn inn_src vinn 100

* reltol = 1e-4 keeps the integration floor above 100 dB, over 30 dB beyond the limit,
* at 60 % of the time that 1e-5 takes.
.options reltol=1e-4
.control
set num_threads=1
save v(top_p) v(top_n)
tran 50n 130.25u 0 5n

* READOUT
* Each conversion is read 50 ns before the next one starts to track, on the 50 ns
* grid of linearize. The record starts at the third conversion, once the bootstrap
* capacitors have settled.
let vx = v(top_p) - v(top_n)
linearize vx
let record = vector(64)
let n = 0
while n < 64
  let record[n] = vx[4 + 40 * (n + 2)]
  let n = n + 1
end
set source = $curplot
setplot new
let record = {$source}.record
wrdata sampler.txt record
.endc
.end
