* input $edge
destroy all
delete all
$stop_when
alter @vin[pwl] = [ $source ]
tran $step $stop 0 $step
$measures
