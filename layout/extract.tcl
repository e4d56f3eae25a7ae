# Extraction of a drawn cell for a bench that needs a copy of it, with the sign-off's extraction settings
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
crashbackups stop
drc off
gds read $env(GDS)
load $env(CELL)
select top cell
expand

# Flat, as the sign-off extracts it
flatten $env(CELL)_flat
load $env(CELL)_flat
select top cell
expand

cd [file dirname $env(OUT)]
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $env(OUT)
quit -noprompt
