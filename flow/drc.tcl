# ---------------------------------------------------------------------------
# drc.tcl  Magic full DRC of the sequencer's final GDS
# ---------------------------------------------------------------------------
# The layout is checked flat, cells and wiring together. Writes its box,
# the total marker count and each rule's count to REPORT.
cif istyle sky130(vendor)
gds read $::env(GDS)
if {[lsearch -exact [cellname list allcells] reapia_seq] < 0} {
    error "drc.tcl: no reapia_seq in $::env(GDS)"
}
load reapia_seq
flatten reapia_seq_flat
load reapia_seq_flat
select top cell
drc style drc(full)
drc check
drc catchup
set report [open $::env(REPORT) w]
puts $report "bbox [box values]"
puts $report "total [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts $report "rule [llength $boxes] $rule"
}
close $report
quit -noprompt
