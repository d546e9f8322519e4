* point $index: slew $slew ns, load $load pF, $temp C
option temp=$temp
alter vdd dc = $vdd
$loads
$edges
