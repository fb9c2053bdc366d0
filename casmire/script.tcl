namespace eval ::casmire::script {}

# the named variables that a Tcl file sets, read in a safe interpreter so
# that the file can run no command but the safe ones
proc ::casmire::script::variables {path names} {
    if {![file isfile $path]} { error "$path: no such file" }
    set fid [open $path]
    set text [read $fid]
    close $fid
    set child [interp create -safe]
    set status [catch {
        interp eval $child $text
        set values [dict create]
        foreach name $names {
            if {![interp eval $child [list info exists $name]]} { error "no variable $name" }
            dict set values $name [interp eval $child [list set $name]]
        }
        set values
    } result]
    interp delete $child
    if {$status} { error "$path: $result" }
    return $result
}
