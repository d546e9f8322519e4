# Maps synth/small.v onto the Liberty file named by OXSIGMA_LIB.
yosys -import
set lib $::env(OXSIGMA_LIB)
set out $::env(OXSIGMA_OUT)

# the plan of oxsigma.mapping
set plan [dict create]
set file [open $::env(OXSIGMA_PLAN)]
foreach line [split [string trim [read $file]] "\n"] {
    dict set plan [lindex $line 0] [lrange $line 1 end]
}
close $file

read_liberty -lib $lib
read_verilog synth/small.v
synth -top small -flatten

# Cells with a left-out arc go to abc as -dont_use, because ABC's Liberty
# mapper stops on an input without a timing arc ("Assertion `Delay > 0'
# failed"). We run ABC's classic mapper, because the default &nf crashes on a
# library without a buffer. A Liberty whose whole cells are too few for ABC
# keeps the stand-in: ABC's NOR and NOT gates, named by the techmap that
# oxsigma.mapping wrote from the plan (nor2_2, or mux2i_1 as a NOR; inv_1, or
# the NOR cell with its inputs tied, as a NOT), whose cells may have a
# left-out arc there.
if {[dict get $plan mapper] eq "liberty"} {
    set dont_use {}
    foreach cell [dict get $plan dont_use] {
        lappend dont_use -dont_use $cell
    }
    abc -liberty $lib -script {+strash;dch,-f;map;topo} {*}$dont_use
} else {
    abc -g NOR
    techmap -map $out/stand_in_map.v
}
opt_clean
stat -liberty $lib

# every cell must come from the library
select -assert-none t:\$_*
set others [list t:*]
foreach cell [dict get $plan cells] {
    lappend others t:$cell %d
}
select -assert-none {*}$others

# and none with a left-out arc
if {[dict get $plan mapper] eq "liberty"} {
    foreach cell [dict get $plan dont_use] {
        select -assert-none t:$cell
    }
}
check -assert
write_verilog -noattr $out/small_mapped.v
