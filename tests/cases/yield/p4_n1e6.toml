# General p (Section 4.2): p = 4, n = 1e6 over 1000 sites whose loading vectors are spread over
# the sphere, so that the Cauchy step is nearly tight. The sampled yield is near 0.5 at x = 6σ.
# Thresholds where the bound is about 0.1, 0.5 and 0.9, fixed before the run.
[parameter]
sigma_dd = 1.0
sigma_wds = 1.0
sigma_wdr = 1.0
p = 4
n = 1e6
points = [5.17, 6.00, 6.73, 8.34]

[monte_carlo]
dies = 20000
sites = 1000
seed = 105
loadings = "sphere"

[[curve]]
bound = "eq33_34"
at = [5.17, 6.73, 8.34]
