.subckt parent a b
xbuf a b vdd 0 digbuf
.ends parent
