.include ../cells/mixer_core.spice
.include ../cells/lo_buffer.spice
.include ../cells/bias.spice
.include ../cells/rail.spice
.include ../cells/if_amp.spice
.include ../cells/comet_mixer.spice
