# Run under an X server: Magic takes the plot's layer colours from its display styles.
set block $env(BLOCK)
gds read build/gds/$block.gds
load $block
select top cell
expand
plot pnm build/gds/$block.pnm 1200
quit -noprompt
