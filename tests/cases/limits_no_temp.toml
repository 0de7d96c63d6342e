# The second corner has no temperature.
[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
