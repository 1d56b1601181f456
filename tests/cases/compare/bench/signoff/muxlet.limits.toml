[[spec]]
name = "mux4_read_spread"
figure = "mux4_reads.spread_pct"
max = 5
unit = "%"

[[spec]]
name = "kit_mux4_read_spread"
figure = "mux4_reads.kit_spread_pct"
max = 5
unit = "%"
stretch = true

[[spec]]
name = "mux4_d2_shift"
figure = "mux4_reads.d2_shift_pct"
max = 5
unit = "%"
