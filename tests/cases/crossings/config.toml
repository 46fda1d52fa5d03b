include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vdda = 2.97}

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vdda = 3.63}

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "boost"
deck = "benches/boost.sp"
