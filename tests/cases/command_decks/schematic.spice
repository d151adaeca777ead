* The cells of bench model
* comparator, schematic
.subckt comparator inp inn clk outp outn vbn vcasc vdd vss
xpre inp inn outp outn vbn vcasc vdd vss preamp
xlatch outp outn clk q qb vdd vss latch
.ends
