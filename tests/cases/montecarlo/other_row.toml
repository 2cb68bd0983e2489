# a row on another figure only

[[spec]]
name   = "centre_error"
figure = "centre.error_khz"
max    = 15
