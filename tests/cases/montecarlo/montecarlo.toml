# three samples of the production row

[[spec]]
name    = "production_error"
figure  = "production.error_khz"
max     = 15
unit    = "kHz"
samples = 3

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
