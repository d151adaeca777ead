.subckt digbuf in out vdd vss
.ends digbuf
