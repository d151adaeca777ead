mosnib model_ctot: capacitance of the array by the charge of a bottom-plate step, and the kit's unit mismatch
.include cells/cdac.sp

* ARRAYS
* Every bottom plate steps together while the top plates are held at ground, so
* the charge through the top source is the array alone, without the top wiring.
.param step=0.4
vstep bot 0 pwl(0 0 1n 0 1.1n {step})
vtopp top_p 0 0
vtopn top_n 0 0
xdacp top_p bot bot bot bot bot bot bot bot bot bot bot cdac
xdacn top_n bot bot bot bot bot bot bot bot bot bot bot cdac

* UNIT MISMATCH
* cap_mim_m3_1's own sigma for one instance at this corner's edge growth, read
* through a node because echo does not expand parameters.
.param unit_side=2
vsigma sigma 0 {sw_mm_cmim / (unit_side + sw_cap_mim_dw*1e6)}

.control
set num_threads=1
save i(vtopp) i(vtopn) v(bot) v(sigma)
tran 10p 2n
meas tran charge_p integ i(vtopp) from=0.5n to=2n
meas tran charge_n integ i(vtopn) from=0.5n to=2n
if ( length(charge_p) > 0 & length(charge_n) > 0 )
  let swing = v(bot)[length(v(bot)) - 1] - v(bot)[0]
  let ctot_pf = 1e12 * abs(charge_p + charge_n) / (2 * swing)
  echo "ctot_pf = $&ctot_pf"
else
  echo "model_ctot: no charge measured"
end
let unit_sigma = v(sigma)[0]
echo "unit_sigma = $&unit_sigma"
.endc
.end
