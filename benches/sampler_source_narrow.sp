mosnib sampler_source_narrow: held top-plate voltage, 0.8 Vpp at 242.1875 kHz, over the source resistance
.param wide=0 vpp=0.8 fin=242.1875k rsrc=1k
.include benches/sampler_common.sp
.include benches/sampler_first_trial.sp

* INPUT, RSRC A SIDE
vinp_src inp_src 0 sin({vcmi} {vpp/4} {fin})
vinn_src inn_src 0 sin({vcmi} {-vpp/4} {fin})
rinp inp_src vinp {rsrc}
rinn inn_src vinn {rsrc}

.options reltol=1e-4
.control
set num_threads=1
save v(top_p) v(top_n)
foreach value 1k 3k 10k
  alterparam rsrc = $value
  reset
  tran 50n 130.25u 0 5n

* READOUT
* As in the sampler bench: each conversion read 50 ns before the next track, from
* the third conversion on.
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
  wrdata sampler_{$value}.txt record
  destroy all
end
.endc
.end
