# General p with unequal spreads (33), (34): p = 4, σ_wds from 0.6 to 1.0 and σ_wdr from 0.7 to 1.2,
# rising together over 1000 sites spread over the sphere. Thresholds where the bound is about 0.1,
# 0.5 and 0.9, fixed before the run.
[parameter]
sigma_dd = 1.0
sigma_wds = [1.0, 0.6]
sigma_wdr = [0.7, 1.2]
p = 4
n = 1e4
points = [-1.0, 4.89, 6.48, 8.13]

[monte_carlo]
dies = 20000
sites = 1000
seed = 107

[[curve]]
bound = "eq33_34"
at = [4.89, 6.48, 8.13]
