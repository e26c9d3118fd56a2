* step_convergence: one npn13G2 at the cascode's operating point, AC against transient
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param i_bias=2.5m i_tone=0.1m

* Each stage is one of the two cascode instances: base on a stiff vcas, the
* mid-side terminal fed by a current source that stands for Q1, the tank-side
* terminal loaded by 100 ohm to a supply that puts the tank near 1.8 V.
.subckt stage_inverse tank
vcas vcas 0 1.71
vtop top 0 {1.8 + 100 * i_bias}
rload top tank 100
ibias mid 0 dc {i_bias} ac 1 sin({i_bias} {i_tone} 9.5g)
cmid mid 0 10f
xq mid vcas tank 0 npn13G2 Nx=10
.ends stage_inverse

.subckt stage_forward tank
vcas vcas 0 1.71
vtop top 0 {1.8 + 100 * i_bias}
rload top tank 100
ibias mid 0 dc {i_bias} ac 1 sin({i_bias} {i_tone} 9.5g)
cmid mid 0 10f
xq tank vcas mid 0 npn13G2 Nx=10
.ends stage_forward

xinverse tank_inverse stage_inverse
xforward tank_forward stage_forward

.option method=gear reltol=1e-4

.control
set num_threads=1
op
print v(tank_inverse) v(tank_forward) v(xinverse.mid) v(xforward.mid)
ac lin 1 9.5g 9.5g
let ac_inverse_ohm = mag(v(tank_inverse))
let ac_forward_ohm = mag(v(tank_forward))
print ac_inverse_ohm ac_forward_ohm

* one record for each step limit; tools/step_study.py takes the tone amplitudes
foreach step 2p 1p 0.5p 0.25p 0.1p
  tran 0.1p 3n 0 $step
  wrdata step_$step v(tank_inverse) v(tank_forward)
  destroy all
end
.endc
.end
