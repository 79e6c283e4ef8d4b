[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
temp = 85
