# Prints the MOS array a primitive case draws, through its generator's own parameters.
# Usage: tclsh checks/case_array.tcl CASE.tcl (a guard ring case prints the array it encloses)

source [file join [file dirname [file dirname [file normalize [info script]]]] primitives library.tcl]

proc case_array {path} {
    set params [read_case $path]
    set generator [library::generator $params]
    if {$generator eq "guardring"} {
        set inner [dict get [guardring::params $params] inner]
        return [case_array [file join [file dirname $path] $inner.tcl]]
    }
    set p [${generator}::params $params]
    if {[dict exists $p array]} {
        return [dict get $p array]
    }
    return $p
}

if {$argc != 1} {
    puts stderr "usage: tclsh case_array.tcl CASE.tcl"
    exit 2
}
if {[catch {case_array [lindex $argv 0]} array]} {
    puts stderr "case_array: $array"
    exit 1
}
foreach key {type w l pattern dummies bulk} {
    puts "$key [dict get $array $key]"
}
dict for {name device} [dict get $array devices] {
    puts "device $name [dict get $device nf]"
}
