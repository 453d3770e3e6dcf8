# ------------------------------------------------------------------------------
# lef.tcl  writes a LEF abstract of a macro from its GDS, in Magic
# ------------------------------------------------------------------------------
# Run by the Makefile: magic -dnull -noconsole -rcfile <kit rc> layout/lef.tcl
# with GDS, CELL and LEF in the environment. Every label becomes a port; the
# pins are the metal under the labels, and all other metal is obstruction.
gds read $::env(GDS)
load $::env(CELL)
select top cell
port makeall
lef write $::env(LEF) -hide
quit -noprompt
