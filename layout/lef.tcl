# LEF abstract of a drawn cell

# direction and use of every port
array set pin_class {
    VIN  {bidirectional power}
    VSS  {bidirectional ground}
    VOUT {output power}
    EN   {input signal}
    FAST {input signal}
    VREF {input analog}
    FB   {input analog}
}

proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

foreach name {CELL GDS LEF} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
if {![file readable $env(GDS)]} {
    fail "$env(GDS) can't be read"
}

# read the GDS with the PCells' layers kept as drawn
gds readonly true
gds read $env(GDS)
if {[lsearch [cellname list allcells] $env(CELL)] < 0} {
    fail "no cell $env(CELL) in $env(GDS)"
}
load $env(CELL)
select top cell

# collect the ports by name
# Port numbers can have gaps, so every number up to the last is tried.
set found {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
    if {![catch {port $index name} name] && $name ne ""} {
        lappend found $name
    }
}
puts "ports of $env(CELL): $found"

# set class and use, and refuse a port that the table lacks or the reverse
# port NAME ... only prints a message for an unknown name, so both lists are compared first.
foreach name $found {
    if {![info exists pin_class($name)]} {
        fail "port $name of $env(CELL) has no class in the table"
    }
}
foreach name [array names pin_class] {
    if {[lsearch -exact $found $name] < 0} {
        fail "$env(CELL) has no port $name"
    }
    lassign $pin_class($name) class use
    port $name class $class
    port $name use $use
    if {[port $name class] ne $class || [port $name use] ne $use} {
        fail "port $name kept class [port $name class] and use [port $name use]"
    }
}

# write the abstract
# -hide covers each layer with one obstruction outside the pins, and -pinonly keeps each pin to its labelled
# shape, so a pin spine's length inside the cell is obstruction rather than pin.
file delete -force $env(LEF)
lef write $env(LEF) -hide -pinonly
if {![file exists $env(LEF)] || [file size $env(LEF)] == 0} {
    fail "Magic wrote no $env(LEF)"
}
puts "wrote $env(LEF)"
exit 0
