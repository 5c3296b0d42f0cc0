# Readers for the flow's own logs and constraints

proc fail { message } {
    puts stderr "flow report: $message"
    exit 1
}

proc read_text { path } {
    if { ![file readable $path] } { fail "missing $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The router prints a count after every pass, so the last one stands
proc route_violations { log_text } {
    set counts [regexp -all -inline {Number of violations = (\d+)} $log_text]
    if { [llength $counts] == 0 } { fail "no violation count in the route log" }
    return [lindex $counts end]
}

# The smaller of the early and late margins, in percent
proc derate_pct { sdc_text } {
    if { ![regexp -line {^set_timing_derate -early ([0-9.]+)\s*$} $sdc_text -> early]
         || ![regexp -line {^set_timing_derate -late ([0-9.]+)\s*$} $sdc_text -> late] } {
        fail "no early and late derate in the final constraints"
    }
    return [format %.2f [expr { 100.0 * min(1.0 - $early, $late - 1.0) }]]
}

# Least and greatest latency of the rising clock edge at the flops, from report_clock_latency
proc rising_latency { report_text } {
    if { ![regexp {rise -> rise\n(?:[^\n]*\n)*?\s*(-?[0-9.]+)\s+(-?[0-9.]+) latency\n} $report_text -> least most] } {
        fail "no rising-edge latency in the clock latency report"
    }
    return [list $least $most]
}

# The .param values of a controller timing file, as a dict of name and ps
proc timing_params { text } {
    set params [dict create]
    foreach {-> name value} [regexp -all -inline -line {(\w+)=(-?[0-9.]+)p\M} $text] {
        dict set params $name $value
    }
    if { [dict size $params] == 0 } { fail "no timing parameters" }
    return $params
}

# 1 when both files hold the same parameters, each within tolerance_ps
proc timing_current { fresh committed tolerance_ps } {
    set fresh_params [timing_params $fresh]
    set committed_params [timing_params $committed]
    if { [lsort [dict keys $fresh_params]] ne [lsort [dict keys $committed_params]] } { return 0 }
    dict for {name value} $fresh_params {
        if { abs([dict get $committed_params $name] - $value) > $tolerance_ps } {
            return 0
        }
    }
    return 1
}
