# The example of the paper's Section 6: equal three-way split of σ_L and σ_V, r = 1.
[length]
sigma_dd = 0.5773502691896258
sigma_wds = 0.5773502691896258
sigma_wdr = 0.5773502691896258

[threshold]
sigma_dd = 0.5773502691896258
sigma_wds = 0.5773502691896258
sigma_wdr = 0.5773502691896258

[stage]
alpha = 1.0
beta = 1.0

[path]
p = 6
m = 9
k_t = 3.0
target = 0.90
points = [22.0, 29.4, 36.1, 44.1, 51.4]
