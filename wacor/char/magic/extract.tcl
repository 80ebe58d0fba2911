# wacor: extract one standard cell from the kit layout, capacitance only.
# Filled by wacor.char.extract.render_tcl; run as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/<kit>.magicrc <this file>
# in the cell's own run folder. Nothing here is a kit file.
drc off
# how the layout is read (a .mag file for hd; readspice + gds for hdll)
${load_commands}
select top cell
extract path ${out_dir}
extract all
# capacitance only: every coupling capacitor kept (cthresh 0), device ad/as/pd/ps written
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice subcircuit top on
ext2spice -p ${out_dir} -o ${out_spice}
puts "wacor-extract-done"
quit -noprompt
