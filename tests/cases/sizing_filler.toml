kind = "filler"

[filler]
widths = [1, 2, 5, 10, 20, 50]
