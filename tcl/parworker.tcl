# parworker.tcl -- a worker of par.tcl: loads the package, then runs each
# message it reads on stdin (a byte count on a line, then the UTF-8 text of
# a script) and answers on stdout the same way with {code result
# errorcode}. It ends when its stdin does (its parent has ended). What the
# work itself writes to stdout goes to stderr: stdout is the answer's.
lappend auto_path [file dirname [file normalize [info script]]]
package require adpole

rename puts par::Puts
proc puts {args} {
    set n [llength $args]
    set nl [expr {[lindex $args 0] eq "-nonewline"}]
    if {$n == 1 + $nl} {
        set args [linsert $args end-1 stderr]
    } elseif {[lindex $args end-1] eq "stdout"} {
        lset args end-1 stderr
    }
    par::Puts {*}$args
}

fconfigure stdin -translation binary
fconfigure stdout -translation binary -buffering full
while {[gets stdin n] >= 0} {
    set msg [encoding convertfrom utf-8 [read stdin $n]]
    set code [catch {uplevel #0 $msg} r o]
    set b [encoding convertto utf-8 [list [expr {$code ? 1 : 0}] $r \
        [expr {[dict exists $o -errorcode] ? [dict get $o -errorcode] : ""}]]]
    par::Puts -nonewline stdout "[string length $b]\n$b"
    flush stdout
}
