kind = "models"
kit = "sky130"

[[spec]]
name = "jitter"
figure = "model.jitter_rms_ps"
max = 15
unit = "ps"
about = "integrated 10 kHz to 50 MHz at 0.75 GHz; estimate"
