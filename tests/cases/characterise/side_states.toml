# Delays in ns of two side states of one arc at the probe point and the two check points,
# with the states that must be swept on the full grid.

[slowest_first]
probe = {S0 = 0.12, S1 = 0.10}
checks = [{S0 = 0.05, S1 = 0.04}, {S0 = 0.90, S1 = 0.80}]
sweep = ["S0"]

[slowest_second]
probe = {S0 = 0.10, S1 = 0.12}
checks = [{S0 = 0.04, S1 = 0.05}, {S0 = 0.80, S1 = 0.90}]
sweep = ["S1"]

[check_just_inside_margin]
probe = {S0 = 0.12, S1 = 0.10}
checks = [{S0 = 1.0, S1 = 1.0049}, {S0 = 0.90, S1 = 0.80}]
sweep = ["S0"]

[check_just_past_margin]
probe = {S0 = 0.12, S1 = 0.10}
checks = [{S0 = 1.0, S1 = 1.0051}, {S0 = 0.90, S1 = 0.80}]
sweep = ["S0", "S1"]

[check_past_margin_other_order]
probe = {S1 = 0.12, S0 = 0.10}
checks = [{S1 = 1.0, S0 = 1.0051}, {S1 = 0.90, S0 = 0.80}]
sweep = ["S1", "S0"]
