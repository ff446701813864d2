# Bench time-outs of a short configuration for tests/test_runtime.py
patience = 1.5

[[bench]]
name    = "dtc"
command = "true"
minutes = 20

[[bench]]
name    = "ring"
deck    = "ring_tb.sp"
