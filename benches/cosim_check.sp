SAR logic co-simulation through the bridges and buffers

.include cells/logic_io.sp

* SUPPLY
vvdd vdd 0 {vdd}
vvss vss 0 0

* BENCH CLOCK, RESET AND RANGE
* Reset rises while clk is high, so cycle 0 starts at 625 ns and every
* conversion takes 2 us.
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 62n 125n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 520n 0 520.5n {vdd})
rrst rst_source rst_n 50
* 1.6 Vpp range from cycle 8 of the third conversion
vrange range_source 0 pwl(0 0 5625n 0 5625.5n {vdd})
rrange range_source range 50

* COMPARATOR STAND-IN
* Each decision settles 5 ns after its strobe. The pattern gives the codes
* 682, 513, 512, 341, 1023 and 0. The first conversion after reset and the
* first in the new range carry no done pulse.
vpattern pattern 0 pwl(
+ 0 0  1317.5n 0  1318n {vdd}  1442.5n {vdd}  1443n 0  1567.5n 0
+ 1568n {vdd}  1692.5n {vdd}  1693n 0  1817.5n 0  1818n {vdd}  1942.5n {vdd}
+ 1943n 0  2067.5n 0  2068n {vdd}  2192.5n {vdd}  2193n 0  2317.5n 0
+ 2318n {vdd}  2442.5n {vdd}  2443n 0  3317.5n 0  3318n {vdd}  3442.5n {vdd}
+ 3443n 0  4442.5n 0  4443n {vdd}  5442.5n {vdd}  5443n 0  7442.5n 0
+ 7443n {vdd}  7567.5n {vdd}  7568n 0  7692.5n 0  7693n {vdd}  7817.5n {vdd}
+ 7818n 0  7942.5n 0  7943n {vdd}  8067.5n {vdd}  8068n 0  8192.5n 0
+ 8193n {vdd}  8317.5n {vdd}  8318n 0  8442.5n 0  8443n {vdd}  11317.5n {vdd}
+ 11318n 0
+ )
rpattern pattern pattern_in 50
xcmp1 pattern_in cmp_mid vdd vss digbuf
xcmp2 cmp_mid comp vdd vss digbuf
cw_pattern pattern_in 0 1f
cw_cmp cmp_mid 0 1f

* LOGIC
xio clk rst_n range comp
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done track_h
+ track_l top_on latch_clk up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7
+ dn6 dn5 dn4 dn3 dn2 dn1 dn0 up_dummy dn_dummy vdd vss sar_io

* LOADS
* Estimated gate loads of the next stages: capdrv gate buffers, topsw,
* bootgate and the comparator clock buffer.
cl_top_on top_on 0 20f
cl_track_h track_h 0 20f
cl_track_l track_l 0 20f
cl_latch_clk latch_clk 0 20f
cl_done done 0 10f
cl_up9 up9 0 10f
cl_up8 up8 0 10f
cl_up7 up7 0 10f
cl_up6 up6 0 10f
cl_up5 up5 0 10f
cl_up4 up4 0 10f
cl_up3 up3 0 10f
cl_up2 up2 0 10f
cl_up1 up1 0 10f
cl_up0 up0 0 10f
cl_dn9 dn9 0 10f
cl_dn8 dn8 0 10f
cl_dn7 dn7 0 10f
cl_dn6 dn6 0 10f
cl_dn5 dn5 0 10f
cl_dn4 dn4 0 10f
cl_dn3 dn3 0 10f
cl_dn2 dn2 0 10f
cl_dn1 dn1 0 10f
cl_dn0 dn0 0 10f
cl_dout9 dout9 0 10f
cl_dout8 dout8 0 10f
cl_dout7 dout7 0 10f
cl_dout6 dout6 0 10f
cl_dout5 dout5 0 10f
cl_dout4 dout4 0 10f
cl_dout3 dout3 0 10f
cl_dout2 dout2 0 10f
cl_dout1 dout1 0 10f
cl_dout0 dout0 0 10f
cl_up_dummy up_dummy 0 10f
cl_dn_dummy dn_dummy 0 10f

.control
set num_threads=1
save vdd clk dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ done track_h track_l top_on latch_clk up9 up8 up7 up6 up5 up4 up3 up2 up1
+ up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up_dummy dn_dummy
tran 1n 12.7u 0 5n

* EDGE DELAY
* clk at the bench pin to top_on at its buffer, at the start of cycle 4
let half = v(vdd)[0] / 2
let delay = -1
meas tran delay trig v(clk) val=$&half td=1100n rise=1 targ v(top_on) val=$&half td=1100n fall=1
if delay gt 0
  let clk_to_top_on_ns = delay * 1e9
else
  let clk_to_top_on_ns = -1
end
echo clk_to_top_on_ns = $&clk_to_top_on_ns

* CODES AND DONE A QUARTER CYCLE AFTER DONE RISES
linearize
let half = v(vdd)[0] / 2
let step = time[1] - time[0]
let expected_code = vector(6)
let expected_code[0] = 682
let expected_code[1] = 513
let expected_code[2] = 512
let expected_code[3] = 341
let expected_code[4] = 1023
let expected_code[5] = 0
let expected_done = vector(6)
let expected_done[0] = 0
let expected_done[1] = 1
let expected_done[2] = 1
let expected_done[3] = 0
let expected_done[4] = 1
let expected_done[5] = 1
let errors = 0
let conversion = 0
while conversion lt 6
  let index = floor((625e-9 + conversion * 2e-6 + 15.75 * 125e-9) / step + 0.5)
  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    if v(dout$bit)[$&index] gt half
      let code = code + weight
    end
    let weight = weight / 2
  end
  let flag = v(done)[$&index] gt half
  echo code_$&conversion = $&code
  echo done_$&conversion = $&flag
  if code ne expected_code[conversion]
    let errors = errors + 1
  end
  if flag ne expected_done[conversion]
    let errors = errors + 1
  end
  let conversion = conversion + 1
end

* CONTROL LEVELS
* second conversion, cycle 2: 0.8 Vpp track
let index = floor(2906.25e-9 / step + 0.5)
foreach node top_on track_h track_l
  if v($node)[$&index] lt half
    let errors = errors + 1
  end
end
foreach node latch_clk up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6
+ dn5 dn4 dn3 dn2 dn1 dn0 up_dummy dn_dummy
  if v($node)[$&index] gt half
    let errors = errors + 1
  end
end

* second conversion, cycle 5 strobe: first trial
let index = floor(3343.75e-9 / step + 0.5)
foreach node latch_clk up9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dn_dummy
  if v($node)[$&index] lt half
    let errors = errors + 1
  end
end
foreach node track_h track_l top_on up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9
+ up_dummy
  if v($node)[$&index] gt half
    let errors = errors + 1
  end
end

* fifth conversion, cycle 2: 1.6 Vpp track
let index = floor(8906.25e-9 / step + 0.5)
foreach node top_on track_h up8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dn_dummy
  if v($node)[$&index] lt half
    let errors = errors + 1
  end
end
foreach node track_l latch_clk up9 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8
+ up_dummy
  if v($node)[$&index] gt half
    let errors = errors + 1
  end
end

* DONE PULSES
let high = v(done) gt half
let count = length(high)
let rises = high[1,$&count - 1] - high[0,$&count - 2]
let done_pulses = mean(rises gt 0.5) * (count - 1)
echo done_pulses = $&done_pulses
echo errors = $&errors
.endc
.end
