[[spec]]
name = "delay_20u"
figure = "sweep.delay_20u_ns"
max = 4.0
unit = "ns"

[[spec]]
name = "rise_fall"
figure = "mismatch.rise_fall_pct"
min = -3.0
max = 3.0
unit = "%"

[[spec]]
name = "delay_100n"
figure = "sweep.delay_100n_ns"
min = 200
unit = "ns"
