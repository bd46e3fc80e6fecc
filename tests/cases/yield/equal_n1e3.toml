# The paper's equal-variance illustration (Section 4.1.1) at n = 1e3, p = 1, one site: the bound
# is exact here. Thresholds where the bound is about 0.1, 0.5 and 0.9, fixed before the run.
[parameter]
sigma_dd = 1.0
sigma_wds = 1.0
sigma_wdr = 1.0
p = 1
n = 1e3
points = [1.38, 3.24, 5.11]

[monte_carlo]
dies = 20000
sites = 1
seed = 101

[[curve]]
bound = "eq18_19"
at = [1.38, 3.24, 5.11]
