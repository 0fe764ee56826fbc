# Rows for the datasheet table test
[[spec]]
name   = "vout"
figure = "trim.vref_mv"
min    = 597
max    = 603
unit   = "mV"

[[spec]]
name   = "settle"
figure = "startup.settle_us"
max    = 200
unit   = "us"

[[spec]]
name   = "agreement"
figure = "model.error_mv"
max    = 1.5
unit   = "mV"
