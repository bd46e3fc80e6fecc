# The equal-variance illustration at n = 1e3 with the random part truncated at ±3σ (Section 4.3),
# p = 1, one site. The form in Φ_t is exact here; (37) is free of n. Thresholds where each bound is
# about 0.1, 0.5 and 0.9, fixed before the run.
[parameter]
sigma_dd = 1.0
sigma_wds = 1.0
sigma_wdr = 1.0
p = 1
n = 1e3
k_t = 3.0
points = [1.03, 2.85, 4.67, 1.19, 3.00, 4.81]

[monte_carlo]
dies = 20000
sites = 1
seed = 103

[[curve]]
bound = "eq18_19"
at = [1.03, 2.85, 4.67]

[[curve]]
bound = "eq37_triplet"
at = [1.19, 3.00, 4.81]
