# Device generator for the PGA unit cells

# Magic runs this script in batch with the sky130A rc file. It reads the
# variant list named by PENNANT_DEVICE_LIST, one variant a line:
#
#     name model key value key value ...
#
# and writes name.gds into the current folder for each of them. The keys are
# parameters of the kit's MOS generator (w, l, nf, guard, topc, botc, ...),
# merged over the model's defaults.

# Report an error and stop with a non-zero exit
proc fail {message} {
    puts stderr "draw_devices: $message"
    exit 1
}

# Draw one variant into a cell of its own
proc draw_variant {name model parameters} {
    set draw_proc "sky130::${model}_draw"
    set defaults_proc "sky130::${model}_defaults"
    if {[info commands $draw_proc] eq "" || [info commands $defaults_proc] eq ""} {
        fail "the kit has no generator for $model"
    }

    load $name -silent
    box values 0 0 0 0
    set merged [dict merge [$defaults_proc] $parameters]
    $draw_proc $merged

    # Write the cell and confirm the file
    gds write $name.gds
    if {![file exists $name.gds] || [file size $name.gds] == 0} {
        fail "no GDS was written for $name"
    }
    puts stdout "draw_devices: wrote $name.gds"
}

# Read the variant list
if {![info exists env(PENNANT_DEVICE_LIST)]} {
    fail "PENNANT_DEVICE_LIST is not set"
}
if {[catch {open $env(PENNANT_DEVICE_LIST) r} handle]} {
    fail "cannot open the variant list: $handle"
}
set lines [split [read $handle] "\n"]
close $handle

# Draw every variant
set count 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {[catch {
        set name [lindex $line 0]
        set model [lindex $line 1]
        set parameters [lrange $line 2 end]
        if {[llength $parameters] % 2 != 0} {
            error "parameters of $name are not key and value pairs"
        }
        draw_variant $name $model $parameters
    } message]} {
        fail "variant line '$line' failed: $message"
    }
    incr count
}
if {$count == 0} {
    fail "the variant list is empty"
}
puts stdout "draw_devices: $count variants drawn"
exit 0
