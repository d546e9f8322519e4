* oxsigma Monte Carlo deck: $cell, vector $vector, seed $seed, $count instances at $load pF
.lib "$models" $section
.include "$netlist"
.option seed=$seed
.option temp=$temp
vdd vpwr 0 $vdd
vin in 0 pwl(0 0 1 0)
$instances
$done
$saves
.control
set filetype=binary
$points
$probes
.endc
.end
