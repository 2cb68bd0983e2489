[[spec]]
name   = "gain"
figure = "model.gain_db"
min    = 10
unit   = "dB"
about  = "Gain"

[[spec]]
name    = "error"
figure  = "centre.error_khz"
max     = 15
unit    = "kHz"
about   = "Centre error"
stretch = true

[[spec]]
name   = "slack"
figure = "flow.slack_ns"
min    = 0
unit   = "ns"
about  = "Slack"
