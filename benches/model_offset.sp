model_offset: reset-state offset and trim DAC step of the amplifier blocks in the mode of gain, column held still
.param gain = 4
.include model_offset.spice
.end
