* The including deck sets wide and vpp.
.include benches/sampler_common.sp
.include benches/sampler_first_trial.sp

* INPUT, 100 OHM A SIDE
* Seven periods in sixteen conversions, 0.5 dB below full scale.
.param fin={7/(16*tconv)} vpeak={0.944*vpp/2}
vinp_src inp_src 0 sin({vcmi} {vpeak/2} {fin})
vinn_src inn_src 0 sin({vcmi} {-vpeak/2} {fin})
rinp inp_src vinp 100
rinn inn_src vinn 100

.options reltol=1e-5
.control
set num_threads=1
save v(top_p) v(top_n)
tran 50n 36.25u 0 5n

* READOUT
* As in the sampler bench, each conversion is read 50 ns before the next track.
* Two conversions settle the bootstrap capacitors, and the next sixteen are kept.
let vx = v(top_p) - v(top_n)
linearize vx
let record = vector(16)
let n = 0
while n < 16
  let record[n] = vx[4 + 40 * (n + 3)]
  let n = n + 1
end
set source = $curplot
setplot new
let record = {$source}.record
wrdata tone.txt record
.endc
