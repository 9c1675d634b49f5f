[[bench]
name = "alpha
