# Three rows of a limits file, at fewer corners than the project's
[[spec]]
name = "access"
figure = "read.access_ns"
max = 25
corners = ["tt", "ss"]
samples = 2

[[spec]]
name = "energy"
figure = "read.energy_pj_per_bit"
max = 1.0
corners = ["tt"]
samples = 2

[[spec]]
name = "id_fail"
figure = "model.id_fail"
max = 1e-6
corners = ["tt"]
samples = 2
