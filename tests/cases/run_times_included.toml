[[bench]]
name = "beta"
deck = "beta.sp"

[[bench]]
name = "gamma"
command = "true"

[[bench]]
name = "delta"
deck = "delta.sp"
post = "true"
