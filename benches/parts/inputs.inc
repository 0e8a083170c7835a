* logic inputs at vccd levels, each through 1 kOhm as an inverter of the logic would drive them
* trim code 64 (no shift): t6 high, the other bits low; en high
vvccd vccd 0 {vccd}
rt6 vccd t6 1k
rt5 0 t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
ren vccd en 1k
