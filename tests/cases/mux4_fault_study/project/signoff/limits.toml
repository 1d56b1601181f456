kind = "cells"

[[spec]]
name = "mux4_read_spread"
figure = "mux4_reads.spread_pct"
max = 5
unit = "%"

[[spec]]
name = "mux4_d0_shift"
figure = "mux4_reads.d0_shift_pct"
max = 5
unit = "%"

[[spec]]
name = "mux4_d1_shift"
figure = "mux4_reads.d1_shift_pct"
max = 5
unit = "%"

[[spec]]
name = "mux4_d2_shift"
figure = "mux4_reads.d2_shift_pct"
max = 5
unit = "%"

[[spec]]
name = "mux2_d0_shift"
figure = "mux2_reads.d0_shift_pct"
max = 5
unit = "%"
