# Run under an X server: Magic takes the plot's layer colours from its display styles.
gds read build/gds/mixer_core.gds
load mixer_core
select top cell
expand
plot pnm build/gds/mixer_core.pnm 1200
quit -noprompt
