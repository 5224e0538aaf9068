model_offset: reset-state offset and trim DAC step of the amplifier blocks, column held still
.include model_offset.spice
.end
