# ----------------------------------------------------------------------------
# sky130.toml : device sizes on SKY130, nm
# ----------------------------------------------------------------------------
# A sizes file with a table besides the bitcell's.

[bitcell]
access_width     = 420
access_length    = 150
pull_down_width  = 600
pull_down_length = 150
pull_up_width    = 420
pull_up_length   = 150

# the sense amplifier, kept as it is
[sense_amp]
input_width = 840
tail_length = 300
