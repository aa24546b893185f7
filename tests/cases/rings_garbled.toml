# garbled ring list
[[rings_case.ring]
name = "device"
tap = "p
