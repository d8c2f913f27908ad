# ngspice deck runner

namespace eval deck_runner {
    variable queue {}
    variable running 0
    variable done 0
    variable total 0
    variable parallel 2
    variable folder ""
    variable label ""
    variable outputs
    variable failures {}
    variable channels
    variable finished 0
}

# Run the named decks of a folder, a few at a time
# Each deck NAME.sp writes NAME.log beside it. The result is a dict of each
# deck's output. A deck whose ngspice exits with an error or prints an error
# line is listed in the second element instead, and has no output.
proc deck_runner::run {folder names parallel label} {
    variable queue $names
    variable running 0
    variable done 0
    variable total [llength $names]
    variable failures {}
    variable finished 0
    variable outputs
    array unset outputs
    set deck_runner::folder $folder
    set deck_runner::parallel $parallel
    set deck_runner::label $label
    start_next
    if {$running > 0} {
        vwait deck_runner::finished
    }
    return [list [array get outputs] $failures]
}

proc deck_runner::start_next {} {
    variable queue
    variable running
    variable parallel
    variable folder
    variable channels
    while {$running < $parallel && [llength $queue] > 0} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set deck [file join $folder $name.sp]
        set log [file join $folder $name.log]
        set channel [open "|ngspice -b [list $deck] 2>@1" r]
        fconfigure $channel -blocking 0
        set channels($channel) [list $name [open $log w] ""]
        fileevent $channel readable [list deck_runner::collect $channel]
        incr running
    }
}

proc deck_runner::collect {channel} {
    variable channels
    variable running
    variable outputs
    variable failures
    variable done
    variable total
    variable label
    lassign $channels($channel) name log text
    set chunk [read $channel]
    puts -nonewline $log $chunk
    append text $chunk
    set channels($channel) [list $name $log $text]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    close $log
    unset channels($channel)
    incr running -1
    incr done
    if {$failed} {
        lappend failures "$name: ngspice exited with an error"
    } elseif {[regexp -line {^\s*(Error|error)\y.*$} $text line]} {
        lappend failures "$name: $line"
    } else {
        set outputs($name) $text
        puts stderr "$label: $name done ($done of $total)"
    }
    start_next
    if {$running == 0} {
        set deck_runner::finished 1
    }
}
