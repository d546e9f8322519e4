* oxsigma nominal deck: $cell, vector $vector, no mismatch
.lib "$models" $section
.include "$netlist"
.option temp=$temp
vdd vpwr 0 $vdd
vin in 0 pwl(0 0 1 0)
$instances
$done
$saves
.control
set filetype=binary
$points
.endc
.end
