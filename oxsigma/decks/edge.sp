* input $edge
destroy all
delete all
$saves
$stop_when
alter @vin[pwl] = [ $source ]
$hold
tran $step $stop 0 $step
write $raw
$measures
