temperature = 300.0

[n0]
current = 1e-9
slope = 1.0
threshold = 0.0

[n1]
current = 1e-10
slope = 1.0
threshold = 0.0

[n2]
current = 1e-9
slope = 1.0
threshold = 0.0

[p0]
current = 1e-9
slope = 1.0
threshold = 0.0

[p1]
current = 1e-10
slope = 1.0
threshold = 0.0
