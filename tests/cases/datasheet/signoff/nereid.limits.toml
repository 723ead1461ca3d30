kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.375
temp = 125

[[spec]]
name = "conversion_gain_i"
figure = "channel.gain_i_db"
min = 14
unit = "dB"
about = "Conversion gain, RF to the I output"

[[spec]]
name = "input_match"
figure = "lna_sp.s11_db"
max = -10
unit = "dB"
about = "Differential input S11 at 30 GHz"

[[spec]]
name = "image_rejection"
figure = "model.image_rejection_db"
min = 22
unit = "dB"
about = "Image rejection on the model after trim"

[[spec]]
name = "phase_error_before_trim"
figure = "channel.phase_error_deg"
stretch = true
unit = "deg"
about = "Quadrature phase error at the reset trim code, reported only"
