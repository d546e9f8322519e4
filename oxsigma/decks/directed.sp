* oxsigma directed deck: $cell, vector $vector, part $seed, $count instances with their threshold shifts given, first at $load pF
.lib "$models" $section
.include "$netlist"
.option temp=$temp
* KLU: on one fa_1 Monte Carlo deck its crossings agreed with Sparse 1.3 within 3e-8 in half the time
.option klu
vdd vpwr 0 $vdd
vin in 0 pwl(0 0 1 0)
$fixture
$instances
$done
$saves
.control
set filetype=binary
$points
$probes
.endc
.end
