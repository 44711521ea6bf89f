proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# figures of one mode as sweep_figures gives them, with mu flat over a grid of five points from 10 GHz
set mu_grid_ghz {10 12.5893 15.8489 19.9526 25.1189}

proc mode_figures {gmax mu mu_ghz} {
    dict create gmax_db $gmax kind MSG mu_min $mu mu_min_ghz $mu_ghz \
        mus [lmap f $::mu_grid_ghz {list [expr {$f * 1e9}] $mu}]
}
