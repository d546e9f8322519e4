* oxsigma calibration deck: $count instances of $model under $section, seed $seed
.lib "$models" $section
.option seed=$seed
vdd vpwr 0 $vdd
$instances
.control
op
$probes
.endc
.end
