mosnib model_dc_wide: top plates at two codes around five held DC inputs, 1.6 Vpp range, comparator attached
.param wide=1 lsb={1.6/1024}
.param vin0=-0.6 vin1=-0.3 vin2=0 vin3=0.3 vin4=0.6
.include benches/model_dc_common.sp
.end
