title = "raw"
count = -3
ratio = -1.5e-3
big = 2E3
flag = false
list = ["a", "b#c", 1, true]   # mixed
empty = []
nothing = {}

[group]
key-name = "value"

[[item]]
n = 1

[[item]]
n = 2
