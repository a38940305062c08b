[[spec]]
name   = "gain"
figure = "testmode.gain"
min    = 0.7
max    = 0.95
unit   = "V/V"
about  = "gain of the test mode"

[[spec]]
name   = "settle"
figure = "settle.time_us"
max    = 2
unit   = "us"
about  = "settling of the column"
