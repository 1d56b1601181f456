include = "signoff/limits.toml"

[[bench]]
name = "mux4_reads"
deck = "benches/mux4_reads.sp"

[[spec]]
name = "mux4_d3_shift"
figure = "mux4_reads.d3_shift_pct"
max = 5
unit = "%"
