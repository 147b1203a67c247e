# Rings with nothing inside
expect = "no pass device"
remove = ["shape.diff"]
