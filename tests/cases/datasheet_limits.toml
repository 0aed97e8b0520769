kind = "models"

[[spec]]
name = "peak_trimmed"
figure = "ac.peak_mhz"
min = 3.76
max = 4.24
unit = "MHz"
about = "peak frequency after trim"

[[spec]]
name = "loss_untrimmed"
figure = "ac.loss_db"
max = 2.0
unit = "dB"
about = "untrimmed insertion loss"

[[spec]]
name = "mismatch_yield"
figure = "ac.pass"
min = 0.95
about = "share of mismatch samples that pass"

[[spec]]
name = "trim_step"
figure = "trim.step_pct"
max = 3
unit = "%"
about = "largest unit gm step"

[[spec]]
name = "bias_startup"
figure = "startup.settle_us"
max = 10
unit = "us"
about = "bias start-up time"

[[spec]]
name = "model_agreement"
figure = "model.peak_err_pct"
min = -2
max = 2
unit = "%"
about = "model peak against the transistors"

[[spec]]
name = "atten_8mhz_stretch"
figure = "ac.atten8_db"
min = 24
unit = "dB"
stretch = true
