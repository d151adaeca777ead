mosnib model_dc_narrow: top plates at two codes around five held DC inputs, 0.8 Vpp range, comparator attached
.param wide=0 lsb={0.8/1024}
.param vin0=-0.3 vin1=-0.15 vin2=0 vin3=0.15 vin4=0.3
.include benches/model_dc_common.sp
.end
