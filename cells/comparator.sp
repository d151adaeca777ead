.include cells/preamp.sp
.include cells/latch.sp

.subckt comparator inp inn clk outp outn vbn vcasc vdd vss
x1 inp inn po pn vbn vcasc vdd vss preamp
x2 po pn clk outp outn vdd vss latch
.ends comparator
