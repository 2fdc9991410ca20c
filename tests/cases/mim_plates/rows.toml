include = ["limits.toml"]

[[spec]]
name = "review_memory_error"
figure = "cds_memory.error_pct"
max = 1
