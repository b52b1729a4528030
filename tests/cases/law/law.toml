# two conditions for the law table's tests
[[corner]]
name = "tt"

[[corner]]
name = "ff_cold"
