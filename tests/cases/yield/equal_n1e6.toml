# The paper's equal-variance illustration (Section 4.1.1) at n = 1e6, p = 1, one site: the bound
# is exact here. Thresholds where the bound is about 0.1, 0.5 and 0.9, fixed before the run.
[parameter]
sigma_dd = 1.0
sigma_wds = 1.0
sigma_wdr = 1.0
p = 1
n = 1e6
points = [3.02, 4.86, 6.70]

[monte_carlo]
dies = 20000
sites = 1
seed = 102

[[curve]]
bound = "eq18_19"
at = [3.02, 4.86, 6.70]
