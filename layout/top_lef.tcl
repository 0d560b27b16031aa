gds readonly true
gds read build/gds/drytick.gds
load drytick
select top cell
file mkdir build/lef
lef write build/lef/drytick.lef -hide

# pin directions and uses
# Magic takes the pins from the GDS labels, which carry neither, and sets a port's class only
# through a selection, which needs a window. They are written into the abstract here.
set pins {vdd {INOUT POWER} vss {INOUT GROUND} pd {INPUT SIGNAL} clk {OUTPUT SIGNAL}
          d0 {INPUT SIGNAL} d1 {INPUT SIGNAL} d2 {INPUT SIGNAL} d3 {INPUT SIGNAL}
          d4 {INPUT SIGNAL} d5 {INPUT SIGNAL}}
set handle [open build/lef/drytick.lef r]
set lines [split [read $handle] "\n"]
close $handle
set out {}
set found 0
foreach line $lines {
    lappend out $line
    if {[regexp {^  PIN (\S+)$} $line -> name]} {
        if {![dict exists $pins $name]} {
            puts "top_lef: pin $name has no direction"
            exit 1
        }
        lassign [dict get $pins $name] direction use
        lappend out "    DIRECTION $direction ;" "    USE $use ;"
        incr found
    }
}
if {$found != [dict size $pins]} {
    puts "top_lef: $found pins in the abstract, [dict size $pins] expected"
    exit 1
}
set handle [open build/lef/drytick.lef w]
puts -nonewline $handle [join $out "\n"]
close $handle
quit -noprompt
