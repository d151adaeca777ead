* comparator, extracted by Magic
.subckt comparator inp inn clk outp outn vbn vcasc vdd vss
xpre inp inn outp outn vbn vcasc vdd vss preamp
.ends
