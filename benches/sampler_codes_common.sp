* The including deck sets wide and vpp, and may load the top plates.
.include benches/sampler_common.sp

* INPUT, 100 OHM A SIDE
vinp_src inp_src 0 sin({vcmi} {vpp/4} {fin})
vinn_src inn_src 0 sin({vcmi} {-vpp/4} {fin})
rinp inp_src vinp 100
rinn inn_src vinn 100

* IDEAL CODE OF EACH SAMPLE
* The code of conversion n is that of the input where the top plates open, so the
* held plates sit within an LSB of zero, as in the converter at its last bit.
* It changes 100 ns after a conversion starts, while every trial input is low.
.param lsbin={vpp/1024}
bcode code 0 v = max(0, min(1023, floor(vpp/2 * sin(2*pi*fin*(t0 + topen + tconv*floor((time - t0 - 100n)/tconv))) / lsbin + 512)))
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
bup9 c_up9 0 v = v(s_trial) * bit(v(code), 9)
bdn9 c_dn9 0 v = v(s_trial) * (1 - bit(v(code), 9))
bup8 c_up8 0 v = v(s_held) + v(s_trial) * bit(v(code), 8)
bdn8 c_dn8 0 v = v(s_trial) * (1 - bit(v(code), 8))
bup7 c_up7 0 v = v(s_trial) * bit(v(code), 7)
bdn7 c_dn7 0 v = v(s_rest) - v(s_trial) * bit(v(code), 7)
bup6 c_up6 0 v = v(s_trial) * bit(v(code), 6)
bdn6 c_dn6 0 v = v(s_rest) - v(s_trial) * bit(v(code), 6)
bup5 c_up5 0 v = v(s_trial) * bit(v(code), 5)
bdn5 c_dn5 0 v = v(s_rest) - v(s_trial) * bit(v(code), 5)
bup4 c_up4 0 v = v(s_trial) * bit(v(code), 4)
bdn4 c_dn4 0 v = v(s_rest) - v(s_trial) * bit(v(code), 4)
bup3 c_up3 0 v = v(s_trial) * bit(v(code), 3)
bdn3 c_dn3 0 v = v(s_rest) - v(s_trial) * bit(v(code), 3)
bup2 c_up2 0 v = v(s_trial) * bit(v(code), 2)
bdn2 c_dn2 0 v = v(s_rest) - v(s_trial) * bit(v(code), 2)
bup1 c_up1 0 v = v(s_trial) * bit(v(code), 1)
bdn1 c_dn1 0 v = v(s_rest) - v(s_trial) * bit(v(code), 1)
bup0 c_up0 0 v = v(s_trial) * bit(v(code), 0)
bdn0 c_dn0 0 v = v(s_rest) - v(s_trial) * bit(v(code), 0)

* DRIVERS AT THE CODE
xbup9 c_up9 up9 vdd 0 digbuf
xbdn9 c_dn9 dn9 vdd 0 digbuf
xbup8 c_up8 up8 vdd 0 digbuf
xbdn8 c_dn8 dn8 vdd 0 digbuf
xbup7 c_up7 up7 vdd 0 digbuf
xbdn7 c_dn7 dn7 vdd 0 digbuf
xbup6 c_up6 up6 vdd 0 digbuf
xbdn6 c_dn6 dn6 vdd 0 digbuf
xbup5 c_up5 up5 vdd 0 digbuf
xbdn5 c_dn5 dn5 vdd 0 digbuf
xbup4 c_up4 up4 vdd 0 digbuf
xbdn4 c_dn4 dn4 vdd 0 digbuf
xbup3 c_up3 up3 vdd 0 digbuf
xbdn3 c_dn3 dn3 vdd 0 digbuf
xbup2 c_up2 up2 vdd 0 digbuf
xbdn2 c_dn2 dn2 vdd 0 digbuf
xbup1 c_up1 up1 vdd 0 digbuf
xbdn1 c_dn1 dn1 vdd 0 digbuf
xbup0 c_up0 up0 vdd 0 digbuf
xbdn0 c_dn0 dn0 vdd 0 digbuf
xbupd s_low up_dummy vdd 0 digbuf
xbdnd s_rest dn_dummy vdd 0 digbuf

* The spurs of a 64-sample record sit near 110 dB with reltol = 1e-4, where the
* drivers switching to a new code each sample leave a different integration error
* in each held value.
.options reltol=1e-5
.control
set num_threads=1
save v(top_p) v(top_n) v(code)
tran 50n 130.25u 0 5n

* READOUT
* As in the sampler bench: 50 ns before the next track, from the third conversion.
let vx = v(top_p) - v(top_n)
let codes = v(code)
linearize vx codes
let record = vector(64)
let record_code = vector(64)
let n = 0
while n < 64
  let record[n] = vx[4 + 40 * (n + 2)]
  let record_code[n] = codes[4 + 40 * (n + 2)]
  let n = n + 1
end
set source = $curplot
setplot new
let record = {$source}.record
let record_code = {$source}.record_code
wrdata sampler_codes.txt record record_code
.endc
