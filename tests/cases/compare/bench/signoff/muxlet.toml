include = "signoff/muxlet.limits.toml"

[[bench]]
name = "mux4_reads"
deck = "benches/mux4_reads.sp"
post = "python3 benches/mux4_reads.py"

[[spec]]
name = "mux4_select_spread"
figure = "mux4_reads.select_spread_pct"
max = 5
unit = "%"

[[spec]]
name = "mux4_driven_read_spread"
figure = "mux4_reads.driven_spread_pct"
max = 5
unit = "%"
