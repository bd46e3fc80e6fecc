# p = 1 with unequal spreads (18), (19): σ_wds from 0.6 to 1.0 and σ_wdr from 0.7 to 1.2, rising
# together over 10 sites. Thresholds where the bound is about 0.1, 0.5 and 0.9, fixed before the run.
[parameter]
sigma_dd = 1.0
sigma_wds = [0.6, 1.0]
sigma_wdr = [1.2, 0.7]
p = 1
n = 1e4
points = [-1.0, 3.10, 4.75, 6.52]

[monte_carlo]
dies = 20000
sites = 10
seed = 106

[[curve]]
bound = "eq18_19"
at = [3.10, 4.75, 6.52]
