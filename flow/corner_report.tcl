# worst setup and hold slack at each corner on the extracted layout
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set worst ""
        foreach path_end [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
            set slack [$path_end slack]
            if { $worst eq "" || $slack < $worst } {
                set worst $slack
            }
        }
        if { $worst eq "" } {
            error "no $check path at the $corner corner"
        }
        puts $report "$check $corner [sta::format_time $worst 4]"
    }
}
close $report

foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        >> $::env(REPORTS_DIR)/6_finish_corners_paths.rpt
}
